package require Tcl 8.6

namespace eval inl {}

# Transition levels of a swept converter, each halfway between the last input
# below a code and the first input at or above it, from pairs of input and
# code in any order.
proc inl::transitions {points} {
    set pairs {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "'$point' is not an input and a code"
        }
        lassign $point level code
        if {![string is double -strict $level] || ![string is entier -strict $code]} {
            error "'$point' is not an input and a code"
        }
        lappend pairs [list [expr {double($level)}] $code]
    }
    set pairs [lsort -real -index 0 $pairs]
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        if {[lindex $pairs $k 0] == [lindex $pairs $k-1 0]} {
            error "input [lindex $pairs $k 0] is swept twice"
        }
    }

    set levels {}
    set first [lindex $pairs 0 1]
    set last [lindex $pairs end 1]
    for {set code [expr {$first + 1}]} {$code <= $last} {incr code} {
        set previous [lindex $pairs 0 0]
        foreach pair [lrange $pairs 1 end] {
            lassign $pair level found
            if {$found >= $code} {
                lappend levels $code [expr {($previous + $level) / 2.0}]
                break
            }
            set previous $level
        }
    }
    return $levels
}

# worst INL in LSB against the line through the first and last transitions,
# with its sign
proc inl::end_point {points} {
    set levels [transitions $points]
    if {[llength $levels] < 6} {
        error "the sweep crosses fewer than three codes"
    }
    set first_code [lindex $levels 0]
    set first_level [lindex $levels 1]
    set last_code [lindex $levels end-1]
    set last_level [lindex $levels end]
    set lsb [expr {($last_level - $first_level) / ($last_code - $first_code)}]
    if {$lsb <= 0} {
        error "the transitions do not rise with the code"
    }
    set worst 0.0
    foreach {code level} $levels {
        set error [expr {($level - $first_level) / $lsb - ($code - $first_code)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
    }
    return $worst
}
