package require Tcl 8.6

namespace eval power {
    # clocks of one row, and of them those in which the counter is clocked
    # (the clear in the settle and both conversion windows, without the trips)
    variable row_clocks 1580
    variable counted_clocks [expr {300 + 128 + 704}]
    variable clock_hz 100e6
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
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name"
    }
    return $value
}

proc power::simulate {deck} {
    set log [file rootname $deck].log
    if {[catch {exec ngspice -b -o $log $deck 2>@1} message]} {
        error "ngspice failed on [file tail $deck]: $message"
    }
    set text [read_text $log]
    if {[regexp -line {^Error:.*$} $text line]} {
        error "ngspice reported '$line' in [file tail $log]"
    }
    return $text
}

proc power::main {} {
    variable row_clocks
    variable counted_clocks
    variable clock_hz
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VDDD} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    set root [pwd]
    set folder $env(SIGNOFF_DIR)
    set header "* power\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    set counter_netlist [file join $root build synth cds_counter.sp]
    if {![file readable $counter_netlist]} {
        error "no counter netlist at $counter_netlist (make synth)"
    }

    # counter energy per clock from its gate netlist
    set body {}
    foreach line [lrange [split [read_text [file join $root benches counter_energy.sp]] \n] 1 end] {
        if {![string match -nocase .include* $line]} {
            lappend body $line
        }
    }
    set deck [file join $folder counter.sp]
    write_text $deck "$header.include $counter_netlist\n[join $body \n]\n"
    set text [simulate $deck]
    set active_fj [figure $text energy_per_clock_fj]
    set idle_fj [figure $text idle_energy_per_clock_fj]

    # analog currents over one read of the whole column
    foreach name {spice/logic_pins.sp spice/column.sp benches/photodiode.inc} {
        localise $root $folder $name
    }
    file delete [file join $folder column_logic.vvp]
    file link -symbolic [file join $folder column_logic.vvp] [file join $root build logic column_logic.vvp]
    set bench [string map [list {$ROOT/spice/} {} {$ROOT/benches/} {}] [read_text [file join $root benches column_bench.inc]]]
    write_text [file join $folder column_bench.inc] $bench
    set deck [file join $folder read.sp]
    write_text $deck [string cat $header {
.param release=1u first_read=1.5u read_period=15.8u transfer=4.96u
.include column_bench.inc
vdda vdda 0 {vdd}

.control
save i(vdda) i(vddd)
tran 1n 17.4u 0 10n uic
meas tran vdda_current avg i(vdda) from=1.5u to=17.3u
meas tran vddd_current avg i(vddd) from=1.5u to=17.3u
let vdda_analog_ua = -1e6 * vdda_current
let vddd_analog_ua = -1e6 * vddd_current
print vdda_analog_ua vddd_analog_ua
.endc
.end
}]
    set saved [pwd]
    cd $folder
    set text [simulate $deck]
    cd $saved
    set vdda_uw [expr {[figure $text vdda_analog_ua] * $env(SIGNOFF_VDD)}]
    set vddd_analog_uw [expr {[figure $text vddd_analog_ua] * $env(SIGNOFF_VDDD)}]

    # combined by phase duration
    set counter_uw [expr {($active_fj * $counted_clocks + $idle_fj * ($row_clocks - $counted_clocks)) / $row_clocks * 1e-15 * $clock_hz * 1e6}]
    set vddd_uw [expr {$vddd_analog_uw + $counter_uw}]
    puts [format "counter_active_fj = %.4g" $active_fj]
    puts [format "counter_idle_fj = %.4g" $idle_fj]
    puts [format "counter_uw = %.4g" $counter_uw]
    puts [format "vdda_uw = %.4g" $vdda_uw]
    puts [format "vddd_uw = %.4g" $vddd_uw]
    puts [format "total_uw = %.4g" [expr {$vdda_uw + $vddd_uw}]]
}

if {[catch {power::main} message]} {
    puts stderr "power: $message"
    exit 1
}
