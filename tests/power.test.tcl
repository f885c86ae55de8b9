set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure power.tcl]
source [file join $root tests check.tcl]

# one row of 1770 clocks: 26 idle, 1744 in a read or a shutter, 833 counted
set rows [power::row_clocks]
check row_clocks {$rows == 1770} {$rows clocks}
set expected [expr {(100.0 * 26 + 300.0 * 1744 + (500.0 - 50.0) * 833) / 1770 * 0.1}]
set measured [power::logic_uw 100 300 500 50]
check logic_power {abs($measured / $expected - 1.0) < 1e-9} {$measured against $expected uW}

# unequal figures in both orders
set more_read [power::logic_uw 100 400 500 50]
check read_weight {$more_read > $measured} {$more_read against $measured uW}
set more_idle [power::logic_uw 200 300 500 50]
check idle_weight {$more_idle > $measured && $more_idle - $measured < $more_read - $measured} {$more_idle uW}
check swapped_read {[fails {power::logic_uw 300 100 500 50}]} {combined without error}
check swapped_counter {[fails {power::logic_uw 100 300 50 500}]} {combined without error}

# figures printed by a deck
set log "idle_charge_c = -3.842e-12\nread_charge_c = -7.149e-12\nread_clocks = 8\ntrim_code = 37\nbad_fj = nan\n"
check figure {[power::figure $log read_charge_c] == -7.149e-12} {[power::figure $log read_charge_c]}
check missing_figure {[fails {power::figure $log idle_clocks}]} {read without error}
check garbled_figure {[fails {power::figure $log bad_fj}]} {read without error}
check known_answer {![fails {power::expect $log trim_code 37}]} {trim code refused}
check wrong_answer {[fails {power::expect $log trim_code 32}]} {wrong trim code taken}

# energy per clock: 1.5 pC over 8 clocks at 1.2 V is 225 fJ a clock
set energy [power::energy_per_clock -1.5e-12 1.2 8]
check energy_per_clock {abs($energy - 225.0) < 1e-9} {$energy fJ}
set energy [power::energy_per_clock -1.5e-12 1.2 8.0000001]
check energy_rounded_clocks {abs($energy - 225.0) < 1e-9} {$energy fJ}
check energy_sixteen_clocks {abs([power::energy_per_clock -1.5e-12 1.2 16] - 112.5) < 1e-9} {not half of 8 clocks}
check energy_sourced {[fails {power::energy_per_clock 1.5e-12 1.2 8}]} {charge into the supply taken}
check energy_part_clock {[fails {power::energy_per_clock -1.5e-12 1.2 7.5}]} {7.5 clocks taken}
check energy_no_clocks {[fails {power::energy_per_clock -1.5e-12 1.2 0}]} {0 clocks taken}
check energy_garbled {[fails {power::energy_per_clock -1.5e-12 1.2V 8}]} {1.2V taken}
check energy_missing {[fails {power::energy_per_clock {} 1.2 8}]} {an empty charge taken}

# kit cells that the supplied netlist lacks
set netlist ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
set deck ".include /kit/sg13g2_stdcell.spice\nx1 y a vdd 0 sg13g2_inv_1\nx2 z y b vdd 0 sg13g2_nand2_1\n"
set missing [power::missing_cells $deck $netlist]
check missing_cells {$missing eq "sg13g2_nand2_1"} {$missing}
check missing_netlist {[fails {power::energy_deck $root [file join $root build] "" $netlist counter_energy [file join $root no_such_netlist.sp]}]} {ran without error}

# start-up rules: DIV_RST_N after the supplies, RST_N 10 us after both
check startup_rules {![fails {power::check_startup 0.30005e-6 10.30005e-6}]} {the deck's own start refused}
check startup_half_wait {[fails {power::check_startup 0.3e-6 5.3e-6}]} {RST_N 5 us after DIV_RST_N taken}
check startup_short_wait {[fails {power::check_startup 0.3e-6 10.2e-6}]} {RST_N 9.9 us after DIV_RST_N taken}
check startup_early_divider {[fails {power::check_startup 0.05e-6 10.3e-6}]} {DIV_RST_N before the supplies taken}
check startup_missing {[fails {power::check_startup {} 10.3e-6}]} {a missing release taken}
check startup_garbled {[fails {power::check_startup 0.3e-6 10.3u}]} {a garbled release taken}

# the ramp's bank over the read
check settled {![fails {power::check_settled -0.2}]} {-0.2 mV refused}
check unsettled {[fails {power::check_settled 0.4}]} {0.4 mV taken}
check unsettled_falling {[fails {power::check_settled -0.4}]} {-0.4 mV taken}
check settled_garbled {[fails {power::check_settled nan}]} {nan taken}
check settled_missing {[fails {power::check_settled {}}]} {an empty drift taken}

# the read deck's start, with the bench's own DIV_RST_N
set deck [power::read_deck "* header\n"]
check deck_release {[regexp -line {^\.param release=10\.3e-6 .* first_gap=0 } $deck]} {no release at 10.3 us or no first_gap}
check deck_divider_from_bench {![regexp {div_release} $deck]} {div_release set a second time}
check deck_row {[regexp {avg i\(vdda\) from=10\.5e-6 to=2\.82e-5} $deck]} {the row is not 10.5 to 28.2 us}
check deck_bank {[regexp {copy_gate\) from=1\.112e-5 to=12\.4e-6} $deck]} {the bank is not averaged over the 1.28 us before the read}

finish power
