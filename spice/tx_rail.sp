.subckt tx_rail VTX VDDA VSSA
* transfer-gate high level at 0.55 VDDA, about 1.8 V. A 3.3 V gate over a sense node near
* 0.9 V fills TX with charge that it spills at turn-off, which the
* amplifying pixel turns into tens of millivolts of dark offset.
* 1.5 MOhm in all keeps the divider near 2 uA.
xtop VDDA VTX VSSA rhigh w=0.5u l=208u
xbottom VTX VSSA VSSA rhigh w=0.5u l=255u
* decoupling for the row line's edges
xdecouple VTX VSSA cap_cmim w=10u l=10u
.ends
