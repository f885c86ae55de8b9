set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure cds_noise.tcl]
set cases [file join $root tests cases]
source [file join $root tests check.tcl]

# single pole against its closed form
set pi [expr {acos(-1.0)}]
set tcds 4.58e-6
set corner [expr {1.0 / (2.0 * $pi * $tcds)}]
set floor 1e-16
set expected [expr {$pi * $corner * $floor * (1.0 - exp(-2.0 * $pi * $corner * $tcds))}]
set measured [cds_noise::weighted_power [cds_noise::read_spectrum [file join $cases single_pole.txt]] $tcds]
check single_pole {abs($measured / $expected - 1.0) < 0.02} {$measured against $expected V^2}

# quantization of two conversions
set electrons [expr {[cds_noise::quantization 250e-6] / 200e-6}]
check quantization {abs($electrons - 0.51031) < 1e-4} {$electrons e-}

# damaged inputs
check missing_spectrum {[fails {cds_noise::read_spectrum [file join $cases no_such_spectrum.txt]}]} {read without error}
check garbled_spectrum {[fails {cds_noise::read_spectrum [file join $cases garbled.txt]}]} {read without error}
check unordered_spectrum {[fails {cds_noise::read_spectrum [file join $cases unordered.txt]}]} {read without error}
check bad_tcds {[fails {cds_noise::main [list [file join $cases single_pole.txt] --tcds 0 --gain 1 --lsb 1]}]} {ran without error}

finish cds_noise
