package require Tcl 8.6

set model_folder [file dirname [file normalize [info script]]]
source [file join $model_folder inl.tcl]
source [file join $model_folder .. measure power.tcl]
source [file join $model_folder .. measure cds_noise.tcl]

namespace eval model {
    variable clock_ns 10.0
    variable reference_counts 128.0
    variable noise_seed 7
    variable supply_step 1.03

    # the noise deck's CDS interval, between the two crossings of a dark read
    variable cds_seconds 4.86e-6

    # The transistor reads follow the whole-column decks' start, then one
    # shutter, a step read and a read of 200 e-.
    variable packet_e 200
    variable first_read 12.4e-6
    variable read_period 15.8e-6
    variable code_time 15.7e-6
}

# a block deck of the model with the corner's header in place of its own cells
proc model::block_deck {root folder header name {map {}}} {
    set lines [split [power::read_text [file join $root model $name.sp]] \n]
    set text "[lindex $lines 0]\n$header[join [lrange $lines 1 end] \n]\n"
    set deck [file join $folder $name.sp]
    power::write_text $deck [string map [concat [list {$ROOT} $root] $map] $text]
    return $deck
}

# the noise bench's deck, less its includes of project cells that the netlist holds
proc model::noise_deck {root folder header} {
    set lines [split [power::read_text [file join $root benches noise.sp]] \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {![string match -nocase {.include $ROOT/spice/*} $line]} {
            lappend body $line
        }
    }
    set deck [file join $folder noise.sp]
    power::write_text $deck "[lindex $lines 0]\n$header[join $body \n]\n"
    return $deck
}

# every deck starts from the run folder, where the noise deck writes its spectra
proc model::start_in {folder deck} {
    set saved [pwd]
    cd $folder
    set failed [catch {power::start $deck} run options]
    cd $saved
    if {$failed} {
        return -options $options $run
    }
    return $run
}

proc model::finish_all {runs} {
    set texts {}
    set failure ""
    foreach run $runs {
        if {[catch {power::finish $run} text]} {
            if {$failure eq ""} {
                set failure $text
            }
            lappend texts ""
        } else {
            lappend texts $text
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    return $texts
}

# CDS-weighted analog noise at the column in uV, from the noise deck's
# spectrum and its two gains
proc model::noise_uv {folder text} {
    variable cds_seconds
    set output_gain [expr {[power::figure $text output_uv_per_e] * 1e-6}]
    set input_gain [expr {[power::figure $text gain_uv_per_e] * 1e-6}]
    if {$output_gain <= 0 || $input_gain <= 0} {
        error "the noise deck gave a gain that is not positive"
    }
    set spectrum [cds_noise::read_spectrum [file join $folder noise_total.txt]]
    set analog_e [expr {sqrt([cds_noise::weighted_power $spectrum $cds_seconds]) / $output_gain}]
    return [expr {$analog_e * $input_gain * 1e6}]
}

# the parameter file of the corner, from the block runs
proc model::parameter_text {ramp pixel comparator noise_uv supply} {
    variable noise_seed
    set lines [list "# written by model/model_bench.tcl from the block runs at corner $::env(SIGNOFF_CORNER)"]
    for {set code 0} {$code < 64} {incr code} {
        lappend lines "slope_mv_per_us_$code [power::figure $ramp slope_mv_per_us_$code]"
    }
    lappend lines "supply_v $supply"
    lappend lines "slope_per_supply [slope_per_supply $ramp]"
    set points 0
    while {[regexp -line "^ramp_mv_$points\\s*=" $ramp]} {
        incr points
    }
    lappend lines "ramp_points $points" "ramp_sample_ns 10"

    # The model takes only the shape of the long ramp and scales it by each
    # code's slope, so the long ramp must rise as code 32 does in the sweep.
    set rise [expr {([power::figure $ramp ramp_mv_[expr {$points - 1}]] - [power::figure $ramp ramp_mv_0]) / (($points - 1) * 10e-3)}]
    set slope32 [power::figure $ramp slope_mv_per_us_32]
    if {abs($rise / $slope32 - 1.0) > 0.05} {
        error "the long ramp rises at $rise mV/us and code 32 at $slope32 mV/us in the sweep"
    }
    for {set k 0} {$k < $points} {incr k} {
        lappend lines "ramp_mv_$k [power::figure $ramp ramp_mv_$k]"
    }
    set points 0
    while {[regexp -line "^transfer_e_$points\\s*=" $pixel]} {
        incr points
    }
    lappend lines "transfer_points $points"
    for {set k 0} {$k < $points} {incr k} {
        lappend lines "transfer_e_$k [power::figure $pixel transfer_e_$k]"
        lappend lines "transfer_mv_$k [power::figure $pixel transfer_mv_$k]"
    }
    foreach name {step_mv tau_ns delay_ns} {
        lappend lines "$name [power::figure $comparator $name]"
    }
    lappend lines "noise_uv $noise_uv" "noise_seed $noise_seed"
    return "[join $lines \n]\n"
}

# the model built in the run folder, run on the parameter file
proc model::run_model {root folder parameters} {
    set program [file join $folder model_run.vvp]
    set sources [lmap name {model/model_run.sv model/column_model.sv rtl/sequencer.sv rtl/cds_counter.sv} {
        file join $root $name
    }]
    exec iverilog -g2012 -s model_run -o $program {*}$sources 2>@1
    if {[catch {exec vvp -n $program +parameters=$parameters 2>@1} text]} {
        error "the model failed: [lindex [split $text \n] end]"
    }
    power::write_text [file join $folder model_run.log] $text
    return $text
}

proc model::inl_points {text} {
    set points {}
    foreach {- level code} [regexp -all -inline -line {^inl_point\s+(\S+)\s+(\S+)\s*$} $text] {
        lappend points [list $level $code]
    }
    return $points
}

# The whole-column bench with the searched code on TRIM_IN and STEP high with
# the first read request, so that the first read is a step read.
proc model::reads_bench {root folder code} {
    set text [power::read_text [file join $root benches column_bench.inc]]
    set text [string map [list {$ROOT/spice/} {} {$ROOT/benches/} {}] $text]
    for {set bit 0} {$bit < 6} {incr bit} {
        set source [expr {($code >> $bit) & 1 ? "high_source" : "0"}]
        if {![regsub -line "^rtrim$bit \\S+ trim_in$bit 500\$" $text "rtrim$bit $source trim_in$bit 500" text]} {
            error "column_bench.inc has no line for TRIM_IN$bit"
        }
    }
    set step "vstep step_source 0 pwl(0 0 {first_read - 10n} 0 {first_read - 9.9n} {vddd} {first_read + 30n} {vddd} {first_read + 30.1n} 0)\nrstep step_source step 500"
    if {![regsub -line {^rstep 0 step 500$} $text $step text]} {
        error "column_bench.inc has no line for STEP"
    }
    power::write_text [file join $folder column_bench.inc] $text
    foreach name {spice/logic_pins.sp spice/column.sp benches/photodiode.inc} {
        power::localise $root $folder $name
    }
    file delete [file join $folder column_logic.vvp]
    file link -symbolic [file join $folder column_logic.vvp] [file join $root build logic column_logic.vvp]
}

proc model::reads_deck {header} {
    variable packet_e
    variable first_read
    variable read_period
    variable code_time
    set stop [expr {$first_read + $read_period + $code_time + 50e-9}]
    return [string cat "* model reads\n" $header [subst -nocommands {
.param release=10.3u shutter=10.5u first_read=$first_read read_period=$read_period first_gap=0 trim_write=1
.include column_bench.inc

* supplies rise in 100 ns, because a step stopped the start at slow
vdda vdda 0 pwl(0 0 100n {vdd})
xpacket pdbench packet electrons=$packet_e start={first_read + read_period + 1u}

.control
save v(comp_lv) v(ramp_rst_lv) v(code10) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4)
+ v(code3) v(code2) v(code1) v(code0)
tran 1n $stop 0 2n uic
rusage totcputime

* codes at the end of the step read and of the read of $packet_e e-
foreach k 0 1
  let when = $first_read + $read_period * \$k + $code_time
  let code = 0
  foreach bit 0 1 2 3 4 5 6 7 8 9 10
    meas tran level find v(code\$bit) at=\$&when
    let code = code + (level gt 0.6) * 2^\$bit
  end
  let code_\$k = code - 2048 * (code ge 1024)
end
let step_code = code_0
let signal_code = code_1

* trips of the step read from the ramp's releases, unquantized
meas tran reset_release when v(ramp_rst_lv)=0.6 fall=1 td=$first_read
meas tran reset_trip when v(comp_lv)=0.6 rise=1 td=\$&reset_release
let signal_search = reset_release + 1.5u
meas tran signal_release when v(ramp_rst_lv)=0.6 fall=1 td=\$&signal_search
meas tran signal_trip when v(comp_lv)=0.6 rise=1 td=\$&signal_release
let step_counts = (signal_trip - signal_release - reset_trip + reset_release) / 10n
print step_code signal_code step_counts
.endc
.end
}]]
}

# relative change of the slope over a relative change of VDDA, from code 63
proc model::slope_per_supply {ramp} {
    variable supply_step
    set slope [power::figure $ramp slope_mv_per_us_63]
    set high [power::figure $ramp slope_high_mv_per_us]
    if {$slope <= 0 || $high <= 0} {
        error "the ramp deck gave a slope that is not positive"
    }
    return [expr {($high / $slope - 1.0) / ($supply_step - 1.0)}]
}

proc model::main {} {
    variable supply_step
    variable clock_ns
    variable reference_counts
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set supply [power::number SIGNOFF_VDD $env(SIGNOFF_VDD)]
    set header ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"

    # block runs side by side
    set runs {}
    lappend runs [start_in $folder [block_deck $root $folder $header ramp [list @supply_high@ [expr {$supply_step * $supply}]]]]
    lappend runs [start_in $folder [block_deck $root $folder $header pixel]]
    lappend runs [start_in $folder [block_deck $root $folder $header comparator]]
    lappend runs [start_in $folder [noise_deck $root $folder $header]]
    lassign [finish_all $runs] ramp pixel comparator noise

    # parameter file, then the model's search and reads
    set parameters [file join $folder model_parameters.txt]
    power::write_text $parameters [parameter_text $ramp $pixel $comparator [noise_uv $folder $noise] $supply]
    set text [run_model $root $folder $parameters]
    set code [power::figure $text trim_code]
    if {![string is entier -strict $code] || $code < 0 || $code > 63} {
        error "the model's search gave trim code '$code'"
    }
    set inl [inl::end_point [inl_points $text]]

    # transistor reads at the searched code
    reads_bench $root $folder $code
    set deck [file join $folder reads.sp]
    power::write_text $deck [reads_deck $header]
    set reads [power::finish [start_in $folder $deck]]

    set slope32 [power::figure $ramp slope_mv_per_us_32]
    set step_mv [power::figure $comparator step_mv]
    set untrimmed_counts [expr {$step_mv / ($slope32 * $clock_ns * 1e-3)}]
    set model_signal [power::figure $text signal_code]
    set transistor_signal [power::figure $reads signal_code]

    puts "trim_code = $code"
    foreach name {cal_fail search_us step_code signal_code dark_code} {
        puts "model_$name = [power::figure $text $name]"
    }
    set trials [power::figure $text trials]
    puts "trials = $trials"
    for {set trial 1} {$trial <= $trials} {incr trial} {
        puts "trial_${trial}_code = [power::figure $text trial_${trial}_code]"
        puts "trial_${trial}_counts = [power::figure $text trial_${trial}_counts]"
    }
    puts [format "slope32_mv_per_us = %.5g" $slope32]
    puts [format "slope_per_supply = %.4g" [slope_per_supply $ramp]]
    foreach name {step_mv tau_ns delay_ns} {
        puts [format "%s = %.5g" $name [power::figure $comparator $name]]
    }
    puts [format "transfer_uv_per_e = %.5g" [expr {1e3 * [power::figure $pixel transfer_mv_2] / [power::figure $pixel transfer_e_2]}]]
    puts [format "noise_uv = %.4g" [noise_uv $folder $noise]]
    puts [format "transistor_signal_code = %d" [expr {round($transistor_signal)}]]
    puts [format "cal_counts_unquantized = %.2f" [power::figure $reads step_counts]]
    puts [format "cal_counts = %d" [expr {round([power::figure $reads step_code])}]]
    puts [format "untrimmed_error_pct = %.3f" [expr {100.0 * ($untrimmed_counts / $reference_counts - 1.0)}]]
    puts [format "inl_signed_lsb = %.3f" $inl]
    puts [format "inl_lsb = %.3f" [expr {abs($inl)}]]
    puts [format "code_error_lsb = %d" [expr {round($model_signal - $transistor_signal)}]]
}

if {[info script] eq $::argv0} {
    if {[catch {model::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
