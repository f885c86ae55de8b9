yosys -import

set top       $::env(TOP)
set output    $::env(OUTPUT)
set liberty   $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# kit cells as black boxes
read_liberty -lib $liberty
read_slang -D SYNTHESIS --top $top rtl/cds_counter.sv rtl/sequencer.sv

synth -top $top -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

tee -o $output.stat stat -liberty $liberty
write_verilog -noattr $output.v
write_json $output.json
