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
set log "idle_energy_per_clock_fj = 519.7\nread_energy_per_clock_fj = 1000.9\ntrim_code = 37\nbad_fj = nan\n"
check figure {[power::figure $log read_energy_per_clock_fj] == 1000.9} {[power::figure $log read_energy_per_clock_fj]}
check missing_figure {[fails {power::figure $log energy_per_clock_fj}]} {read without error}
check garbled_figure {[fails {power::figure $log bad_fj}]} {read without error}
check known_answer {![fails {power::expect $log trim_code 37}]} {trim code refused}
check wrong_answer {[fails {power::expect $log trim_code 32}]} {wrong trim code taken}

# kit cells that the supplied netlist lacks
set netlist ".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n"
set deck ".include /kit/sg13g2_stdcell.spice\nx1 y a vdd 0 sg13g2_inv_1\nx2 z y b vdd 0 sg13g2_nand2_1\n"
set missing [power::missing_cells $deck $netlist]
check missing_cells {$missing eq "sg13g2_nand2_1"} {$missing}
check missing_netlist {[fails {power::energy $root [file join $root build] "" $netlist counter_energy [file join $root no_such_netlist.sp]}]} {ran without error}

finish power
