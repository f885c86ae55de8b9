set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build flow]
set results [file join $work results ihp-sg13g2 sequencer base]
set corner $::env(FLOW_CORNER)
set liberty_names {slow slow_1p08V_125C fast fast_1p32V_m40C typical typ_1p20V_25C}
set liberty [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
  sg13g2_stdcell_[dict get $liberty_names $corner].lib]

read_liberty $liberty
read_db [file join $results 6_final.odb]

# The parasitics are read before the constraints, so that the port budgets
# count from the extracted clock arrival, and again after them, because
# OpenSTA times a port load set after the parasitics wrongly until then.
read_spef [file join $results 6_final.spef]
set ::clock_tree_built 1
read_sdc [file join $root flow sequencer.sdc]
read_spef [file join $results 6_final.spef]

file mkdir [file join $work sta]
if {$corner eq "typical"} {
  set report [file join $work sta power.rpt]
  read_vcd -scope activity_tb/dut [file join $work activity row.vcd]
  set channel [open $report w]
  puts $channel "corner $corner"
  puts $channel "liberty [file tail $liberty]"
  puts $channel "parasitics: 6_final.spef, the flow's one extraction, for every corner"
  puts $channel "activity: every pin from the gate-level run of flow/activity_tb.sv on the routed netlist,\
one row of 1770 clocks at 100 MHz (a shutter, 26 idle clocks and a read that trips at clocks 64 and 180 of its conversions)"
  close $channel
  report_activity_annotation >> $report
  report_power -digits 4 >> $report
} else {
  set report [file join $work sta $corner.rpt]
  set channel [open $report w]
  puts $channel "corner $corner"
  puts $channel "liberty [file tail $liberty]"
  puts $channel "parasitics: 6_final.spef, the flow's one extraction, for every corner"
  set constraints [open [file join $root flow sequencer.sdc] r]
  foreach line [split [read $constraints] \n] {
    if {[string match set_timing_derate* $line]} {
      puts $channel "sdc: $line"
    }
  }
  close $constraints
  close $channel
  check_setup -verbose >> $report
  report_checks -path_delay min_max -group_path_count 2 -digits 4 >> $report
}
