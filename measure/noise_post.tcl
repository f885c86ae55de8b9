source [file join [file dirname [info script]] cds_noise.tcl]

# reads the gain that the noise deck printed, then weights its spectra
proc read_gain {log name} {
    if {![file readable $log]} {
        error "no log at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> gain] || ![string is double -strict $gain] || $gain <= 0} {
        error "$log: no positive $name"
    }
    return [expr {$gain * 1e-6}]
}

set usage "usage: noise_post.tcl --tcds SECONDS --lsb VOLTS"
if {[llength $argv] != 4 || [lindex $argv 0] ne "--tcds" || [lindex $argv 2] ne "--lsb"} {
    puts stderr $usage
    exit 1
}
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "noise_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)
if {[catch {
    set log [file join $folder run.log]
    set gain [read_gain $log output_uv_per_e]
    set input_gain [read_gain $log gain_uv_per_e]
    cds_noise::main [list [file join $folder noise_total.txt] --tcds [lindex $argv 1] --gain $gain --input-gain $input_gain --lsb [lindex $argv 3] --part mamp [file join $folder noise_mamp.txt]]
} message]} {
    puts stderr "noise_post: $message"
    exit 1
}
