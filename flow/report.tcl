package require Tcl 8.6

namespace eval flow_report {
    variable liberty {
        slow    sg13g2_stdcell_slow_1p08V_125C.lib
        fast    sg13g2_stdcell_fast_1p32V_m40C.lib
        typical sg13g2_stdcell_typ_1p20V_25C.lib
    }
    variable usage "usage: report.tcl --route ROUTE_LOG --slow SLOW_REPORT --fast FAST_REPORT --power POWER_REPORT"
}

proc flow_report::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# The router prints a count after every iteration. The last one before
# the end of detailed routing is the count of the routed block.
proc flow_report::route_violations {path} {
    set text [read_text $path]
    set end [string first {[INFO DRT-0198] Complete detail routing.} $text]
    if {$end < 0} {
        error "$path: detailed routing did not complete"
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\S+)\.$} \
        [string range $text 0 $end]]
    if {![llength $counts]} {
        error "$path: no violation count"
    }
    set count [lindex $counts end]
    if {![string is digit -strict $count]} {
        error "$path: violation count '$count' is not a number"
    }
    return [scan $count %d]
}

proc flow_report::check_header {path text corner} {
    variable liberty
    set lines [split $text \n]
    if {[lindex $lines 0] ne "corner $corner"} {
        error "$path: not a report of the $corner corner"
    }
    if {[lindex $lines 1] ne "liberty [dict get $liberty $corner]"} {
        error "$path: not timed with [dict get $liberty $corner]"
    }
}

# Every max path counts as setup and every min path as hold, so recovery and
# clock gating checks count with setup and removal checks with hold.
proc flow_report::slacks {path corner} {
    set text [read_text $path]
    check_header $path $text $corner
    foreach derate {{-early 0.95} {-late 1.05}} {
        if {"sdc: set_timing_derate $derate" ni [split $text \n]} {
            error "$path: no derate $derate in the constraints"
        }
    }
    set worst [dict create]
    set paths [regexp -all -inline -indices -line {^Startpoint: } $text]
    if {![llength $paths]} {
        error "$path: no timing paths"
    }
    lappend paths [list [string length $text] 0]
    for {set i 0} {$i < [llength $paths] - 1} {incr i} {
        set first [lindex $paths $i 0]
        set next [lindex $paths [expr {$i + 1}] 0]
        set block [string range $text $first [expr {$next - 1}]]
        set types [regexp -all -inline -line {^Path Type: (\S+)$} $block]
        set lines [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$} $block]
        if {[llength $types] != 2 || [llength $lines] != 3} {
            error "$path: path [expr {$i + 1}] has no single path type and slack"
        }
        set type [lindex $types 1]
        lassign [lrange $lines 1 2] slack verdict
        if {![string is double -strict $slack] || [catch {expr {abs($slack) < 1e6}} finite] || !$finite} {
            error "$path: slack '$slack' of path [expr {$i + 1}] is not a number"
        }
        if {$verdict eq "VIOLATED" && $slack == 0} {
            error "$path: path [expr {$i + 1}] is violated by less than the report's resolution"
        }
        if {($verdict eq "MET") != ($slack >= 0)} {
            error "$path: slack $slack of path [expr {$i + 1}] is marked $verdict"
        }
        switch -- $type {
            max {set check setup}
            min {set check hold}
            default {error "$path: unknown path type '$type'"}
        }
        if {![dict exists $worst $check] || $slack < [dict get $worst $check]} {
            dict set worst $check $slack
        }
    }
    foreach check {setup hold} {
        if {![dict exists $worst $check]} {
            error "$path: no $check path"
        }
    }
    return $worst
}

proc flow_report::power_uw {path} {
    set text [read_text $path]
    check_header $path $text typical
    if {![regexp -line {^activity: \S} $text]} {
        error "$path: the switching activity is not stated"
    }
    if {![regexp -line {^unannotated\s+(\S+)$} $text -> unannotated] || $unannotated ne "0"} {
        error "$path: pins without switching activity"
    }
    if {![regexp -line {Power \(Watts\)$} $text]} {
        error "$path: no power table in watts"
    }
    set number {([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)}
    if {![regexp -line "^Total\\s+$number\\s+$number\\s+$number\\s+$number\\s+100\\.0%\$" $text \
            -> internal switching leakage total]} {
        error "$path: no total power"
    }
    if {$total <= 0 || abs($internal + $switching + $leakage - $total) > 1e-3 * $total} {
        error "$path: total power $total is not the sum of its parts"
    }
    return [expr {$total * 1e6}]
}

proc flow_report::figures {route slow fast power} {
    set slow_slacks [slacks $slow slow]
    set fast_slacks [slacks $fast fast]
    return [list \
        route_violations [route_violations $route] \
        setup_slack_slow_ns [format %.4f [dict get $slow_slacks setup]] \
        hold_slack_slow_ns [format %.4f [dict get $slow_slacks hold]] \
        setup_slack_fast_ns [format %.4f [dict get $fast_slacks setup]] \
        hold_slack_fast_ns [format %.4f [dict get $fast_slacks hold]] \
        power_uw [format %.2f [power_uw $power]]]
}

proc flow_report::main {arguments} {
    variable usage
    if {[llength $arguments] != 8} {
        error $usage
    }
    set paths [dict create]
    foreach {option path} $arguments {
        if {$option ni {--route --slow --fast --power} || [dict exists $paths $option]} {
            error $usage
        }
        dict set paths $option $path
    }
    set figures [figures {*}[lmap option {--route --slow --fast --power} {dict get $paths $option}]]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info script] eq $::argv0} {
    if {[catch {flow_report::main $::argv} message]} {
        puts stderr "flow report: [lindex [split $message \n] 0]"
        exit 1
    }
}
