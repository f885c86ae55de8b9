.subckt column PD SN COL RAMP CAL_LO CAL_HI COMP_LV
+ RST_LV TX_LV SEL_LV AZ_LV SEL_COL_LV SEL_LO_LV SEL_HI_LV RAMP_RST_LV RAMP_START_LV PH1_LV PH2_LV
+ TRIM5_LV TRIM4_LV TRIM3_LV TRIM2_LV TRIM1_LV TRIM0_LV VDDA VSSA VDDD VSSD

* references
xbias VBN VBP VDDA VSSA bias
xtx_rail VTX VDDA VSSA tx_rail

* pixel on its column line
xload COL VDDA VSSA column_load
xpixel PD SN COL COL RST TX SEL VSSA pixel

* single-slope converter
xramp RAMP RAMP_RST RAMP_START PH1 PH2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VBN VBP VDDA VSSA ramp
xcore COL CAL_LO CAL_HI RAMP SEL_COL SEL_LO SEL_HI AZ OUTP OUTN VBN VBP VDDA VSSA comparator_core
xgain OUTP OUTN COMP VBN VBP VDDA VSSA comparator_gain
xdown COMP COMP_LV VDDD VSSD level_down

* controls into the 3.3 V domain, TX onto the transfer-gate rail
xup_rst RST_LV RST VDDA VDDD VSSA level_up
xtx_driver TX_LV TX VTX VBN VDDA VDDD VSSA tx_driver
xup_sel SEL_LV SEL VDDA VDDD VSSA level_up
xup_az AZ_LV AZ VDDA VDDD VSSA level_up
xup_sel_col SEL_COL_LV SEL_COL VDDA VDDD VSSA level_up
xup_sel_lo SEL_LO_LV SEL_LO VDDA VDDD VSSA level_up
xup_sel_hi SEL_HI_LV SEL_HI VDDA VDDD VSSA level_up
xup_ramp_rst RAMP_RST_LV RAMP_RST VDDA VDDD VSSA level_up
xup_ramp_start RAMP_START_LV RAMP_START VDDA VDDD VSSA level_up
xup_ph1 PH1_LV PH1 VDDA VDDD VSSA level_up
xup_ph2 PH2_LV PH2 VDDA VDDD VSSA level_up
xup_trim0 TRIM0_LV TRIM0 VDDA VDDD VSSA level_up
xup_trim1 TRIM1_LV TRIM1 VDDA VDDD VSSA level_up
xup_trim2 TRIM2_LV TRIM2 VDDA VDDD VSSA level_up
xup_trim3 TRIM3_LV TRIM3 VDDA VDDD VSSA level_up
xup_trim4 TRIM4_LV TRIM4 VDDA VDDD VSSA level_up
xup_trim5 TRIM5_LV TRIM5 VDDA VDDD VSSA level_up

* row lines of the pixel
xwire_rst RST VSSA cparasitic c=20f
xwire_tx TX VSSA cparasitic c=20f
xwire_sel SEL VSSA cparasitic c=20f
.ends
