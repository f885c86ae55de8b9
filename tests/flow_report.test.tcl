set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow report.tcl]
set cases [file join $root tests cases flow]
source [file join $root tests check.tcl]

# the count after the last iteration
set count [flow_report::route_violations [file join $cases route.log]]
check route_violations {$count == 3} {$count violations}
check route_unfinished {[fails {flow_report::route_violations [file join $cases route_unfinished.log]}]} {read without error}
check route_missing {[fails {flow_report::route_violations [file join $cases no_such_route.log]}]} {read without error}
check route_empty {[fails {flow_report::route_violations [file join $cases empty.rpt]}]} {read without error}

# worst setup and hold, wherever they stand in the report
set slow [flow_report::slacks [file join $cases slow.rpt] slow]
check setup_slow {[dict get $slow setup] eq "2.9797"} {[dict get $slow setup] ns}
check hold_slow {[dict get $slow hold] eq "0.1697"} {[dict get $slow hold] ns}
set reversed [flow_report::slacks [file join $cases slow_reversed.rpt] slow]
check reversed_order {[dict get $reversed setup] eq "2.9797" && [dict get $reversed hold] eq "0.1697"} {$reversed}
set fast [flow_report::slacks [file join $cases fast.rpt] fast]
check setup_fast {[dict get $fast setup] eq "4.8455"} {[dict get $fast setup] ns}
check hold_fast_violated {[dict get $fast hold] eq "-0.0125"} {[dict get $fast hold] ns}

# damaged and misplaced reports
check slow_as_fast {[fails {flow_report::slacks [file join $cases slow.rpt] fast}]} {read without error}
check fast_as_slow {[fails {flow_report::slacks [file join $cases fast.rpt] slow}]} {read without error}
check slack_missing {[fails {flow_report::slacks [file join $cases no_such_report.rpt] slow}]} {read without error}
check slack_empty {[fails {flow_report::slacks [file join $cases empty.rpt] slow}]} {read without error}
check slack_garbled {[fails {flow_report::slacks [file join $cases garbled.rpt] slow}]} {read without error}
check slack_truncated {[fails {flow_report::slacks [file join $cases truncated.rpt] slow}]} {read without error}
check slack_no_derate {[fails {flow_report::slacks [file join $cases no_derate.rpt] slow}]} {read without error}
check slack_mismarked {[fails {flow_report::slacks [file join $cases mismarked.rpt] fast}]} {read without error}
check slack_not_timing {[fails {flow_report::slacks [file join $cases power.rpt] slow}]} {read without error}

# total power in microwatts
set power [flow_report::power_uw [file join $cases power.rpt]]
check power_uw {abs($power - 286.09) < 1e-9} {$power uW}
check power_unannotated {[fails {flow_report::power_uw [file join $cases power_unannotated.rpt]}]} {read without error}
check power_garbled {[fails {flow_report::power_uw [file join $cases power_garbled.rpt]}]} {read without error}
check power_missing {[fails {flow_report::power_uw [file join $cases no_such_power.rpt]}]} {read without error}
check power_of_slow {[fails {flow_report::power_uw [file join $cases slow.rpt]}]} {read without error}

# the bench as signoff runs it, with its exit status and what it printed
proc run_report {route slow fast power} {
    set script [file join $::root flow report.tcl]
    set failed [catch {exec [info nameofexecutable] $script --route [file join $::cases $route] \
        --slow [file join $::cases $slow] --fast [file join $::cases $fast] \
        --power [file join $::cases $power] 2>@1} output options]
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}
lassign [run_report route.log slow.rpt fast.rpt power.rpt] status output
set expected "route_violations = 3\nsetup_slack_slow_ns = 2.9797\nhold_slack_slow_ns = 0.1697\nsetup_slack_fast_ns = 4.8455\nhold_slack_fast_ns = -0.0125\npower_uw = 286.09"
check bench_figures {$status == 0 && $output eq $expected} {status $status, printed\n$output}
lassign [run_report route.log slow.rpt no_such_report.rpt power.rpt] status output
check bench_missing {$status != 0 && [llength [split $output \n]] == 1 && [string match "flow report: *" $output]} {status $status, printed\n$output}
lassign [run_report route.log garbled.rpt fast.rpt power.rpt] status output
check bench_garbled {$status != 0 && [llength [split $output \n]] == 1 && [string match "flow report: *" $output]} {status $status, printed\n$output}
lassign [run_report route.log fast.rpt slow.rpt power.rpt] status output
check bench_swapped {$status != 0 && [llength [split $output \n]] == 1} {status $status, printed\n$output}

finish flow_report
