set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model inl.tcl]
source [file join $root tests check.tcl]

set pi [expr {acos(-1.0)}]

# A converter whose input reaches code k at k - bow(k), swept in steps of a
# hundredth of an LSB, has minus the bow as its INL where the bow is zero at
# the first and last transitions.
proc sweep {bow_script} {
    set transitions {}
    for {set k 1} {$k <= 100} {incr k} {
        lappend transitions [expr {$k - [apply [list k $bow_script] $k]}]
    }
    set points {}
    set code 0
    for {set i 0} {$i <= 10100} {incr i} {
        set level [expr {$i / 100.0}]
        while {$code < 100 && $level >= [lindex $transitions $code]} {
            incr code
        }
        lappend points [list $level $code]
    }
    return $points
}

# a bow of 1.5 LSB at mid-scale, transitions early
set bowed [sweep {expr {1.5 * sin($::pi * ($k - 1) / 99.0)}}]
set worst [inl::end_point $bowed]
check inl_known_bow {abs($worst + 1.5) < 0.01} {$worst LSB against -1.5}
set reversed [inl::end_point [lreverse $bowed]]
check inl_either_order {$reversed == $worst} {$reversed against $worst LSB}

# a straight converter with an offset and a gain error has none
set straight [sweep {expr {0.3 - 0.004 * $k}}]
set worst [inl::end_point $straight]
check inl_straight {abs($worst) < 0.01} {$worst LSB}

# the worst of two bumps of unequal size, in both orders, and of either sign
set later_worse [sweep {expr {$k > 20 && $k < 30 ? 0.8 : ($k > 70 && $k < 80 ? -1.2 : 0.0)}}]
set worst [inl::end_point $later_worse]
check inl_later_worse {abs($worst - 1.2) < 0.01} {$worst LSB against 1.2}
set earlier_worse [sweep {expr {$k > 20 && $k < 30 ? -1.2 : ($k > 70 && $k < 80 ? 0.8 : 0.0)}}]
set worst [inl::end_point $earlier_worse]
check inl_earlier_worse {abs($worst - 1.2) < 0.01} {$worst LSB against 1.2}
set negative [sweep {expr {$k > 20 && $k < 30 ? 1.2 : ($k > 70 && $k < 80 ? -0.8 : 0.0)}}]
set worst [inl::end_point $negative]
check inl_negative {abs($worst + 1.2) < 0.01} {$worst LSB against -1.2}

# bad sweeps
check inl_garbled {[fails {inl::end_point {{0.0 1} {0.5 x} {1.0 3}}}]} {garbled point taken}
check inl_short {[fails {inl::end_point {{0.0 1} {0.5 2}}}]} {two codes taken}
check inl_repeated {[fails {inl::end_point {{0.0 1} {0.5 2} {0.5 3} {1.0 4}}}]} {repeated input taken}
check inl_falling {[fails {inl::end_point {{0.0 9} {0.5 7} {1.0 5} {1.5 3}}}]} {falling codes taken}

# the parameter file, read by the model in Icarus
set folder [file join $root build model_test]
file mkdir $folder
set program [file join $folder model_run.vvp]
exec iverilog -g2012 -s model_run -o $program {*}[lmap name {model/model_run.sv model/column_model.sv rtl/sequencer.sv rtl/cds_counter.sv} {
    file join $root $name
}] 2>@1

proc run_case {name} {
    set path [file join $::root tests cases model_reader $name]
    set status [catch {exec vvp -n $::program +parameters=$path +signal_steps=2 2>@1} text]
    return [list $status $text]
}

proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        return ""
    }
    return $value
}

lassign [run_case typical.txt] status text
check reader_runs {!$status} {[lindex [split $text \n] end]}
set code [printed $text trim_code]
set counts [printed $text step_code]
check reader_search {$code eq "32"} {trim code '$code', expected 32}
check reader_step {[string is entier -strict $counts] && abs($counts - 128) <= 1} {step read '$counts', expected 128}

foreach {name case} {reader_missing_file no_such_file.txt reader_garbled garbled.txt
                     reader_missing_value missing_tau.txt reader_repeated repeated.txt} {
    lassign [run_case $case] status text
    check $name {$status} {read without error}
}

finish model
