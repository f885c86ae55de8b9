.subckt tx_rail VTX VDDA VSSA
* transfer-gate high level at 0.55 VDDA, about 1.8 V. A 3.3 V gate over a sense node near
* 0.9 V fills TX with charge that it spills at turn-off, which the
* amplifying pixel turns into tens of millivolts of dark offset.
* About 0.75 MOhm in all, 4.4 uA at typical. The divider's Thevenin resistance on the
* decoupling below sets the start, within 0.1 % some 5 us after VDDA at slow_cold.
xtop VDDA VTX VSSA rhigh w=0.5u l=104u
xbottom VTX VSSA VSSA rhigh w=0.5u l=127.5u

* decoupling for the row line's edges
* The rise of TX takes about 45 fC from the rail, so 2.4 pF holds the droop near 20 mV.
xdecouple VTX VSSA cap_cmim w=40u l=40u
.ends
