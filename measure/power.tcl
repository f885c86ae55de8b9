package require Tcl 8.6

namespace eval power {
    # The read deck starts as the datasheet asks. The supplies rise in 100 ns,
    # the bench releases DIV_RST_N with CLK running, and RST_N comes 10 us
    # later with TRIM_WR held, so that no search runs. The deck measures both
    # releases and checks them.
    variable supplies_up 0.1e-6
    variable release 10.3e-6
    variable startup_wait 10e-6

    # The gate of the ramp's current bank, averaged over four periods of the
    # ramp clock whose ripple on it is about 1 mV, may move by 0.3 mV over the
    # read, which is about one trim code of the ramp's slope.
    variable bank_drift_limit_mv 0.3

    # The deck then requests a shutter and a read. One row runs from the
    # shutter request to the next read request, as a row of an array holds
    # one read and the shutter of another row. The read follows the shutter
    # closely, so that the row holds few idle clocks.
    variable shutter_start 10.5e-6
    variable first_read 12.4e-6
    variable read_period 15.8e-6
    variable clock_hz 100e6
    variable read_clocks 1568
    variable shutter_clocks 176

    # The counter is clocked in its clear and in both conversion windows,
    # taken in full as if neither conversion tripped.
    variable counted_clocks [expr {1 + 128 + 704}]

    # known answers of the energy decks
    variable counter_final 8
    variable sequencer_trim 37
    variable sequencer_idle_controls 2
    variable sequencer_read_controls 61
}

proc power::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc power::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a project file with $ROOT made absolute, and the cosimulation named by a
# link in the run folder, because ngspice lowers the case of sim_args
proc power::localise {root folder name} {
    set text [read_text [file join $root $name]]
    set text [string map [list {$ROOT/build/logic/column_logic.vvp} column_logic.vvp {$ROOT} $root] $text]
    set local [file join $folder [file tail $name]]
    write_text $local $text
    return $local
}

proc power::number {name value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
        error "$name is '$value', not a number"
    }
    return $value
}

proc power::figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || [catch {number $name $value}]} {
        error "no figure $name"
    }
    return $value
}

proc power::expect {text name value} {
    set found [figure $text $name]
    if {$found != $value} {
        error "$name is $found, not $value"
    }
}

# a run of ngspice in the background, and its log once it has ended
proc power::start {deck} {
    set log [file rootname $deck].log
    return [list [open |[list ngspice -b -o $log $deck 2>@1] r] $deck]
}

proc power::finish {run} {
    lassign $run channel deck
    read $channel
    if {[catch {close $channel} message]} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    set log [file rootname $deck].log
    set text [read_text $log]
    if {[regexp -line {^Error:.*$} $text line]} {
        error "ngspice reported '$line' in [file tail $log]"
    }
    return $text
}

proc power::simulate {deck} {
    return [finish [start $deck]]
}

# kit cells that a text instantiates and the netlist does not define
proc power::missing_cells {text netlist} {
    set defined {}
    foreach {- name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $netlist] {
        dict set defined [string tolower $name] 1
    }
    set missing {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include} $line]} {
            continue
        }
        foreach name [regexp -all -inline -nocase {\msg13g2_\w+} $line] {
            if {![dict exists $defined [string tolower $name]] && $name ni $missing} {
                lappend missing $name
            }
        }
    }
    return [lsort $missing]
}

# An energy deck of the project without its title and its own includes, on
# the cells that signoff supplies and on a synthesised netlist.
proc power::energy_deck {root folder header cells name netlist} {
    if {![file readable $netlist]} {
        error "no netlist at $netlist (make synth)"
    }
    set body {}
    foreach line [lrange [split [read_text [file join $root benches $name.sp]] \n] 1 end] {
        if {![string match -nocase .include* $line]} {
            lappend body $line
        }
    }
    set text "$header.include $netlist\n[join $body \n]\n"
    set missing [missing_cells "[read_text $netlist]\n[join $body \n]" $cells]
    if {$missing ne ""} {
        error "the cells supplied to the power bench lack [join $missing {, }]"
    }
    set deck [file join $folder $name.sp]
    write_text $deck $text
    return $deck
}

# energy per clock in fJ from the charge that a supply source passed over
# whole clocks, negative as ngspice gives a source's current
proc power::energy_per_clock {charge volts clocks} {
    foreach value [list $charge $volts $clocks] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$charge >= 0 || $volts <= 0} {
        error "no charge drawn from the supply ($charge C at $volts V)"
    }
    if {$clocks < 1 || abs($clocks - round($clocks)) > 1e-6} {
        error "$clocks is not a whole number of clocks"
    }
    return [expr {-$charge * $volts / round($clocks) * 1e15}]
}

# releases measured in the read deck against the datasheet's start-up rules
proc power::check_startup {divider_release release} {
    variable supplies_up
    variable startup_wait
    foreach value [list $divider_release $release] {
        if {![string is double -strict $value] || $value <= 0} {
            error "release time '$value' is not a positive number"
        }
    }

    # one nanosecond for the edges of the sources and the measure
    set slack 1e-9
    if {$divider_release < $supplies_up} {
        error "DIV_RST_N released at $divider_release s, before the supplies are up"
    }
    if {$release - $divider_release < $startup_wait - $slack} {
        error "RST_N released [expr {$release - $divider_release}] s after DIV_RST_N, under $startup_wait s"
    }
    if {$release - $supplies_up < $startup_wait - $slack} {
        error "RST_N released [expr {$release - $supplies_up}] s after VDDA is up, under $startup_wait s"
    }
}

proc power::check_settled {drift_mv} {
    variable bank_drift_limit_mv
    if {![string is double -strict $drift_mv] || abs($drift_mv) > $bank_drift_limit_mv} {
        error "the gate of the ramp's current bank moved by $drift_mv mV over the read, more than $bank_drift_limit_mv mV"
    }
}

proc power::row_clocks {} {
    variable shutter_start
    variable first_read
    variable read_period
    variable clock_hz
    return [expr {round(($first_read - $shutter_start + $read_period) * $clock_hz)}]
}

# logic power in uW from energies per clock in fJ, combined by phase duration
proc power::logic_uw {idle_fj read_fj counting_fj counter_idle_fj} {
    variable read_clocks
    variable shutter_clocks
    variable counted_clocks
    variable clock_hz
    set row_clocks [row_clocks]
    foreach value [list $idle_fj $read_fj $counting_fj $counter_idle_fj] {
        if {![string is double -strict $value] || $value <= 0} {
            error "energy per clock '$value' is not a positive number"
        }
    }

    # A read clocks the phase counter and counting clocks the counter, so
    # either below its idle figure means that two figures were swapped.
    if {$read_fj <= $idle_fj || $counting_fj <= $counter_idle_fj} {
        error "an energy per clock in a read or in counting is not above its idle figure"
    }

    # the shutter clocks the same registers as a read
    set busy [expr {$read_clocks + $shutter_clocks}]
    set row_fj [expr {$idle_fj * ($row_clocks - $busy) + $read_fj * $busy
                      + ($counting_fj - $counter_idle_fj) * $counted_clocks}]
    return [expr {double($row_fj) / $row_clocks * 1e-15 * $clock_hz * 1e6}]
}

proc power::main {} {
    variable shutter_start
    variable first_read
    variable read_period
    variable counter_final
    variable sequencer_trim
    variable sequencer_idle_controls
    variable sequencer_read_controls
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set header "* power\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    set cells [read_text $env(SIGNOFF_NETLIST)]

    set sequencer_deck [energy_deck $root $folder $header $cells sequencer_energy [file join $root build synth sequencer.sp]]
    set counter_deck [energy_deck $root $folder $header $cells counter_energy [file join $root build synth cds_counter.sp]]

    # The sequencer deck runs beside the counter deck and the whole-column
    # read.
    set sequencer_run [start $sequencer_deck]
    if {[catch {measure_analog $root $folder $header $counter_deck} analog options]} {
        catch {finish $sequencer_run}
        return -options $options $analog
    }
    lassign $analog counter_text read_text

    # sequencer energy per clock, idle and in a read
    set text [finish $sequencer_run]
    expect $text trim_code $sequencer_trim
    expect $text idle_controls $sequencer_idle_controls
    expect $text read_controls $sequencer_read_controls
    set supply_v [figure $text supply_v]
    set idle_fj [energy_per_clock [figure $text idle_charge_c] $supply_v [figure $text idle_clocks]]
    set read_fj [energy_per_clock [figure $text read_charge_c] $supply_v [figure $text read_clocks]]

    # counter energy per clock, counting and stopped
    expect $counter_text count_final $counter_final
    set counting_fj [figure $counter_text energy_per_clock_fj]
    set counter_idle_fj [figure $counter_text idle_energy_per_clock_fj]

    # a start by the datasheet's rules, and a settled ramp over the row
    check_startup [figure $read_text divider_release_time] [figure $read_text release_time]
    set bank_drift_mv [figure $read_text bank_drift_mv]
    check_settled $bank_drift_mv

    set vdda_uw [expr {[figure $read_text vdda_analog_ua] * $env(SIGNOFF_VDD)}]
    set vddd_analog_uw [expr {[figure $read_text vddd_analog_ua] * $env(SIGNOFF_VDDD)}]

    # combined by phase duration
    set logic_uw [logic_uw $idle_fj $read_fj $counting_fj $counter_idle_fj]
    set vddd_uw [expr {$vddd_analog_uw + $logic_uw}]
    puts [format "sequencer_idle_fj = %.4g" $idle_fj]
    puts [format "sequencer_read_fj = %.4g" $read_fj]
    puts [format "counter_active_fj = %.4g" $counting_fj]
    puts [format "counter_idle_fj = %.4g" $counter_idle_fj]
    puts [format "bank_drift_mv = %.4g" $bank_drift_mv]
    puts [format "logic_uw = %.4g" $logic_uw]
    puts [format "vdda_uw = %.4g" $vdda_uw]
    puts [format "vddd_uw = %.4g" $vddd_uw]
    puts [format "total_uw = %.4g" [expr {$vdda_uw + $vddd_uw}]]
}

# the whole column from the rise of the supplies to the end of one row
proc power::read_deck {header} {
    variable clock_hz
    variable supplies_up
    variable release
    variable shutter_start
    variable first_read
    variable read_period
    set row_end [expr {$first_read + $read_period}]
    set stop [expr {$row_end + 0.1e-6}]
    set ramp_clocks [expr {4 * 32 / $clock_hz}]
    set bank_start [expr {$first_read - $ramp_clocks}]
    set bank_end [expr {$row_end - $ramp_clocks}]
    return [string cat $header [subst -nocommands {
.param release=$release shutter=$shutter_start first_read=$first_read read_period=$read_period first_gap=0 trim_write=1
.include column_bench.inc

* VDDA rises with VDDD, because a step stopped the start at slow
vdda vdda 0 pwl(0 0 $supplies_up {vdd})

.control
save i(vdda) i(vddd) v(div_rst_n) v(rst_n) v(xcolumn.xramp.xcore.copy_gate)
tran 1n $stop 0 2n uic
rusage totcputime

* releases at half VDDD
let half = v(rst_n)[length(v(rst_n)) - 1] / 2
meas tran divider_release_time when v(div_rst_n)=\$&half rise=1
meas tran release_time when v(rst_n)=\$&half rise=1

* gate of the ramp's current bank before the read and at the row's end
meas tran bank_gate_start avg v(xcolumn.xramp.xcore.copy_gate) from=$bank_start to=$first_read
meas tran bank_gate_end avg v(xcolumn.xramp.xcore.copy_gate) from=$bank_end to=$row_end
let bank_drift_mv = 1e3 * (bank_gate_end - bank_gate_start)

meas tran vdda_current avg i(vdda) from=$shutter_start to=$row_end
meas tran vddd_current avg i(vddd) from=$shutter_start to=$row_end
let vdda_analog_ua = -1e6 * vdda_current
let vddd_analog_ua = -1e6 * vddd_current
print divider_release_time release_time bank_drift_mv vdda_analog_ua vddd_analog_ua
.endc
.end
}]]
}

# the counter deck, then the analog currents over one row of the whole column
proc power::measure_analog {root folder header counter_deck} {
    set counter_text [simulate $counter_deck]

    foreach name {spice/logic_pins.sp spice/column.sp benches/photodiode.inc} {
        localise $root $folder $name
    }
    file delete [file join $folder column_logic.vvp]
    file link -symbolic [file join $folder column_logic.vvp] [file join $root build logic column_logic.vvp]
    set bench [string map [list {$ROOT/spice/} {} {$ROOT/benches/} {}] [read_text [file join $root benches column_bench.inc]]]
    write_text [file join $folder column_bench.inc] $bench
    set deck [file join $folder read.sp]
    write_text $deck [read_deck $header]
    set saved [pwd]
    cd $folder
    set failed [catch {simulate $deck} read_text options]
    cd $saved
    if {$failed} {
        return -options $options $read_text
    }
    return [list $counter_text $read_text]
}

if {[info script] eq $::argv0} {
    if {[catch {power::main} message]} {
        puts stderr "power: $message"
        exit 1
    }
}
