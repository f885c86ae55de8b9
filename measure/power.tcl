package require Tcl 8.6

namespace eval power {
    # The read deck requests a shutter, then a read. One row runs from the
    # shutter request to the next read request, as a row of an array holds
    # one read and the shutter of another row. The read follows the shutter
    # closely, so that the row holds few idle clocks, where the column decks
    # start their first read later for the ramp to settle.
    variable shutter_start 1.2e-6
    variable first_read 3.1e-6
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

proc power::figure {text name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]
        || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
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
    # read, because it takes about as long as the read.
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
    set idle_fj [figure $text idle_energy_per_clock_fj]
    set read_fj [figure $text read_energy_per_clock_fj]

    # counter energy per clock, counting and stopped
    expect $counter_text count_final $counter_final
    set counting_fj [figure $counter_text energy_per_clock_fj]
    set counter_idle_fj [figure $counter_text idle_energy_per_clock_fj]

    set vdda_uw [expr {[figure $read_text vdda_analog_ua] * $env(SIGNOFF_VDD)}]
    set vddd_analog_uw [expr {[figure $read_text vddd_analog_ua] * $env(SIGNOFF_VDDD)}]

    # combined by phase duration
    set logic_uw [logic_uw $idle_fj $read_fj $counting_fj $counter_idle_fj]
    set vddd_uw [expr {$vddd_analog_uw + $logic_uw}]
    puts [format "sequencer_idle_fj = %.4g" $idle_fj]
    puts [format "sequencer_read_fj = %.4g" $read_fj]
    puts [format "counter_active_fj = %.4g" $counting_fj]
    puts [format "counter_idle_fj = %.4g" $counter_idle_fj]
    puts [format "logic_uw = %.4g" $logic_uw]
    puts [format "vdda_uw = %.4g" $vdda_uw]
    puts [format "vddd_uw = %.4g" $vddd_uw]
    puts [format "total_uw = %.4g" [expr {$vdda_uw + $vddd_uw}]]
}

# the counter deck, then the analog currents over one row of the whole column
proc power::measure_analog {root folder header counter_deck} {
    variable shutter_start
    variable first_read
    variable read_period
    set counter_text [simulate $counter_deck]

    foreach name {spice/logic_pins.sp spice/column.sp benches/photodiode.inc} {
        localise $root $folder $name
    }
    file delete [file join $folder column_logic.vvp]
    file link -symbolic [file join $folder column_logic.vvp] [file join $root build logic column_logic.vvp]
    set bench [string map [list {$ROOT/spice/} {} {$ROOT/benches/} {}] [read_text [file join $root benches column_bench.inc]]]
    write_text [file join $folder column_bench.inc] $bench
    set row_end [expr {$first_read + $read_period}]
    set stop [expr {$row_end + 0.1e-6}]
    set deck [file join $folder read.sp]
    write_text $deck [string cat $header [subst -nocommands {
.param release=1u shutter=$shutter_start first_read=$first_read read_period=$read_period transfer=4.96u trim_write=1
.include column_bench.inc
vdda vdda 0 pwl(0 0 100n {vdd})

.control
save i(vdda) i(vddd)
tran 1n $stop 0 2n uic
meas tran vdda_current avg i(vdda) from=$shutter_start to=$row_end
meas tran vddd_current avg i(vddd) from=$shutter_start to=$row_end
let vdda_analog_ua = -1e6 * vdda_current
let vddd_analog_ua = -1e6 * vddd_current
print vdda_analog_ua vddd_analog_ua
.endc
.end
}]]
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
