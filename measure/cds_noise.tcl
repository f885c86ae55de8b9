package require Tcl 8.6

namespace eval cds_noise {
    # above this many periods of the weighting, 4 sin^2 is taken at its mean of 2
    variable mean_above_periods 50
    variable steps_per_period 16
    variable least_points 10
}

proc cds_noise::read_spectrum {path} {
    variable least_points
    if {![file isfile $path] || ![file readable $path]} {
        error "no spectrum at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {# *}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 2} {
            error "$path:$number: expected a frequency and a density"
        }
        lassign $fields frequency density
        foreach value [list $frequency $density] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path:$number: '$value' is not a number"
            }
        }
        if {$frequency <= 0 || $density < 0} {
            error "$path:$number: frequency must be positive and density not negative"
        }
        if {[llength $points] && $frequency <= [lindex $points end-1]} {
            error "$path:$number: frequencies must rise"
        }
        lappend points $frequency $density
    }
    if {[llength $points] < 2 * $least_points} {
        error "$path: fewer than $least_points points"
    }
    return $points
}

# power-law interpolation of the power density between two points
proc cds_noise::density_squared {frequency f1 s1 f2 s2} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {$s1 + ($s2 - $s1) * ($frequency - $f1) / ($f2 - $f1)}]
    }
    set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
    return [expr {$s1 * pow($frequency / $f1, $slope)}]
}

proc cds_noise::plain_integral {f1 s1 f2 s2} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {0.5 * ($s1 + $s2) * ($f2 - $f1)}]
    }
    set slope [expr {log($s2 / $s1) / log($f2 / $f1)}]
    if {abs($slope + 1.0) < 1e-9} {
        return [expr {$s1 * $f1 * log($f2 / $f1)}]
    }
    return [expr {$s1 * $f1 / ($slope + 1.0) * (pow($f2 / $f1, $slope + 1.0) - 1.0)}]
}

# integral of S(f) |2 sin(pi f T)|^2 over the spectrum, in V^2
proc cds_noise::weighted_power {points tcds} {
    variable mean_above_periods
    variable steps_per_period
    if {$tcds <= 0} {
        error "T_cds must be positive"
    }
    set pi [expr {acos(-1.0)}]
    set total 0.0
    foreach {f1 d1} [lrange $points 0 end-2] {f2 d2} [lrange $points 2 end] {
        set s1 [expr {$d1 * $d1}]
        set s2 [expr {$d2 * $d2}]

        # far above 1/T_cds
        if {$f1 * $tcds >= $mean_above_periods} {
            set total [expr {$total + 2.0 * [plain_integral $f1 $s1 $f2 $s2]}]
            continue
        }

        # simpson on a grid finer than the weighting's period
        set steps [expr {int(ceil(($f2 - $f1) * $tcds * $steps_per_period))}]
        if {$steps < 8} {
            set steps 8
        }
        if {$steps % 2} {
            incr steps
        }
        set width [expr {($f2 - $f1) / $steps}]
        set sum 0.0
        for {set i 0} {$i <= $steps} {incr i} {
            set frequency [expr {$f1 + $i * $width}]
            set weight [expr {pow(2.0 * sin($pi * $frequency * $tcds), 2)}]
            set value [expr {[density_squared $frequency $f1 $s1 $f2 $s2] * $weight}]
            if {$i == 0 || $i == $steps} {
                set sum [expr {$sum + $value}]
            } elseif {$i % 2} {
                set sum [expr {$sum + 4.0 * $value}]
            } else {
                set sum [expr {$sum + 2.0 * $value}]
            }
        }
        set total [expr {$total + $sum * $width / 3.0}]
    }
    return $total
}

# quantization of two conversions, in volts rms
proc cds_noise::quantization {lsb} {
    return [expr {sqrt(2.0 / 12.0) * $lsb}]
}

proc cds_noise::main {arguments} {
    set usage "usage: cds_noise.tcl SPECTRUM --tcds SECONDS --gain VOLTS_PER_ELECTRON --lsb VOLTS ?--input-gain VOLTS_PER_ELECTRON? ?--part NAME SPECTRUM ...?"
    set spectrum ""
    set tcds ""
    set gain ""
    set lsb ""
    set input_gain ""
    set parts {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            --tcds { set arguments [lassign $arguments tcds] }
            --gain { set arguments [lassign $arguments gain] }
            --lsb { set arguments [lassign $arguments lsb] }
            --input-gain { set arguments [lassign $arguments input_gain] }
            --part {
                set arguments [lassign $arguments name path]
                lappend parts $name $path
            }
            default {
                if {$spectrum ne "" || [string match -* $word]} {
                    error $usage
                }
                set spectrum $word
            }
        }
    }
    foreach value [list $tcds $gain $lsb] {
        if {![string is double -strict $value] || $value <= 0} {
            error $usage
        }
    }
    if {$spectrum eq ""} {
        error $usage
    }

    # the spectrum may be taken after gain, while the LSB is a step at the input
    if {$input_gain eq ""} {
        set input_gain $gain
    } elseif {![string is double -strict $input_gain] || $input_gain <= 0} {
        error $usage
    }

    set analog [expr {sqrt([weighted_power [read_spectrum $spectrum] $tcds]) / $gain}]
    set quantized [expr {[quantization $lsb] / $input_gain}]
    puts [format "analog_e = %.5g" $analog]
    puts [format "quantization_e = %.5g" $quantized]
    puts [format "total_e = %.5g" [expr {hypot($analog, $quantized)}]]
    foreach {name path} $parts {
        set share [expr {sqrt([weighted_power [read_spectrum $path] $tcds]) / $gain}]
        puts [format "%s_e = %.5g" $name $share]
    }
}

if {[info script] eq $::argv0} {
    if {[catch {cds_noise::main $::argv} message]} {
        puts stderr "cds_noise: $message"
        exit 1
    }
}
