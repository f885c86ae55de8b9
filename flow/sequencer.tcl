set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 sequencer base]
set cells [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]

# one step with its output in a log, whose end is shown if it fails
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1}]} {
        set channel [open $log r]
        set lines [split [string trimright [read $channel]] \n]
        close $channel
        puts stderr [join [lrange $lines end-29 end] \n]
        puts stderr "flow: [lindex $args 0] failed, see $log"
        exit 1
    }
}

# The flow tracks only its sources' dates, not this folder's settings, so
# every run starts from an empty build.
file delete -force $work
file mkdir $work
cd $work

# The final report draws its pictures through Qt, which would otherwise keep
# its runtime folder in /tmp.
set ::env(XDG_RUNTIME_DIR) [file join $work runtime]
file mkdir $::env(XDG_RUNTIME_DIR)
file attributes $::env(XDG_RUNTIME_DIR) -permissions 0700

# synthesis to final report
run [file join $work flow.log] make -f [file join $::env(FLOW_HOME) Makefile] \
  DESIGN_CONFIG=[file join $root flow config.mk] finish

# switching activity of one row
file mkdir [file join $work activity]
run [file join $work activity iverilog.log] iverilog -g2012 -gno-specify -s activity_tb \
  -o [file join $work activity row.vvp] [file join $root flow activity_tb.sv] [file join $results 6_final.v] \
  [file join $cells sg13g2_stdcell.v] [file join $cells sg13g2_udp.v]
run [file join $work activity row.log] vvp -n [file join $work activity row.vvp] \
  +vcd=[file join $work activity row.vcd]

# slack at each corner, power at typical
file mkdir [file join $work sta]
foreach corner {slow fast typical} {
  set ::env(FLOW_CORNER) $corner
  run [file join $work sta $corner.log] openroad -exit -no_splash [file join $root flow corner.tcl]
}
puts "flow: reports in [file join $work sta]"
