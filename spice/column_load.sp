.subckt column_load COL VDDA VSSA
* r_l about 230 kOhm: VDDA - V_GS sets about 9 uA, and the hold time constant stays near 0.2 us
xrl VDDA COL VSSA rhigh w=0.5u l=70u
* line of 1000 rows
xcol COL VSSA cap_cmim w=36.5u l=36.5u
.ends
