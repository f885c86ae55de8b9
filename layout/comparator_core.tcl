# run from the project's root by make layout

drc off
locking disable
file mkdir build/layout

proc generator {device args} {
    return [magic::gencell_makecell sg13g2::$device {*}$args]
}

proc place {cell name x y {orientation ""}} {
    select clear
    box values 0 0 0 0
    getcell $cell {*}$orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

# a via with its metals, which reach 0.05 um past it on every side
array set metals {via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5} via5 {metal5 metal6}}
proc via {layers x1 y1 x2 y2} {
    foreach layer $layers {
        foreach metal $::metals($layer) {
            rect $metal [expr {min($x1, $x2) - 0.05}] [expr {$y1 - 0.05}] [expr {max($x1, $x2) + 0.05}] [expr {$y2 + 0.05}]
        }
    }
    foreach layer $layers {rect $layer $x1 $y1 $x2 $y2}
}

# the same mirrored about x = 0, the block's axis
proc both {command layer x1 y1 x2 y2} {
    $command $layer $x1 $y1 $x2 $y2
    $command $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc pin {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# generated cells
# The coordinates below follow these cells as the generators draw them, each with its origin at the device's centre.
set switch [generator sg13_hv_nmos w 1 l 0.45 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set azswitch [generator sg13_hv_nmos w 0.5 l 0.45 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set finger [generator sg13_hv_pmos w 10 l 0.5 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0]
set tailhalf [generator sg13_hv_pmos w 8 l 4 nf 2 botc 0 viasrc 0 viadrn 0 viagate 0]
set load [generator rhigh w 0.5 l 54 bar 0 guard 0 vias 0]
set cin [generator cap_cmim w 14 l 14]
set cout [generator cap_cmim w 9.3 l 9.3]

load comparator_core

# input select
place $switch xselhi -10 56.5
place $switch xsello -8 56.5
place $switch xselcol -6 56.5
place $switch xselramp 6 56.5 h
place $switch xdummylo 8 56.5 h
place $switch xdummyhi 10 56.5 h

# coupling capacitors
place $cin xcin1 -8 46.4
place $cin xcin2 8 46.4

# auto-zero switches, gate contact facing down
place $azswitch xazp -12 35.6 v
place $azswitch xazn 12 35.6 180

# input pair A B B A between dummies, tail halves outside
place $finger xdummyl -4 25
place $finger xinp_1 -2.4 25
place $finger xinn_1 -0.8 25
place $finger xinn_2 0.8 25 h
place $finger xinp_2 2.4 25 h
place $finger xdummyr 4 25 h
place $tailhalf xtail_1 -10 24
place $tailhalf xtail_2 10 24 h

# output capacitors and loads
place $cout xcoutp -7 8
place $cout xcoutn 7 8
place $load xloadp -18 28
place $load xloadn 18 28 h
select clear

# pair and tail contacts at x and -x down to their tracks on the left and on the right
# Each output takes the lower track on its own side and the upper one on the other, so that the two outputs' wiring
# is mirrored. OUTN's contacts join on metal1 across the axis and OUTP changes track on metal2 there.
foreach {x left right} {-2.84 17.4 18.0  -1.96 19.2 19.2  -1.24 19.2 19.2  -10 19.2 19.2} {
    foreach position [list $x [expr {-$x}]] track [list $left $right] {
        rect metal1 [expr {$position - 0.13}] [expr {$track - 0.05}] [expr {$position + 0.13}] 20.1
        via via1 [expr {$position - 0.13}] $track [expr {$position + 0.13}] [expr {$track + 0.3}]
    }
}
both rect metal1 -0.49 17.35 -0.23 20.1
rect metal1 -1.0 17.35 1.0 18.35
via via1 -0.95 18.0 -0.65 18.3
via via1 0.65 17.4 0.95 17.7
both rect metal2 -16.1 17.4 -0.6 17.7
both rect metal2 -3.02 18.0 -0.6 18.3
rect metal2 -0.6 17.4 0.3 17.7
rect metal2 -0.3 17.4 0.3 18.3
rect metal2 -0.3 18.0 0.6 18.3
rect metal2 -10.13 19.2 10.13 19.5

# dummy and tail sources down to the n+ ring
# Each dummy's inner contact joins its outer one above the tracks, so that no VDDA runs down beside OUTP's contacts.
foreach x {-4.44 -5.62 -14.38} {
    both rect metal1 [expr {$x - 0.13}] 16.9 [expr {$x + 0.13}] 20.1
}
both rect metal1 -4.57 19.7 -3.43 20.1

# pair gates up to gatep and gaten, dummy gates up to the well tap
# The gates swap tracks as the outputs do. gaten's gates join on metal1 across the axis and gatep changes track there.
foreach {x left right} {-2.4 30.5 31.1  -0.8 31.1 30.5} {
    foreach position [list $x [expr {-$x}]] track [list $left $right] {
        rect metal1 [expr {$position - 0.23}] 30.045 [expr {$position + 0.23}] [expr {$track + 0.35}]
        via via1 [expr {$position - 0.15}] $track [expr {$position + 0.15}] [expr {$track + 0.3}]
    }
}
rect metal1 -1.03 30.045 1.03 30.3
both rect metal1 -4.23 30.045 -3.77 32.3
both rect metal2 -13.8 30.5 -0.6 30.8
both rect metal2 -2.63 31.1 -0.6 31.4
rect metal2 -0.6 30.5 0.3 30.8
rect metal2 -0.3 30.5 0.3 31.4
rect metal2 -0.3 31.1 0.6 31.4

# tail gates to VBP
both rect metal1 -14.17 28.045 -5.83 28.9
both via via1 -10.2 28.5 -9.8 28.8
rect metal2 -14.17 28.5 14.17 28.8

# n-well and its tap, to VDDA on the right
# The tap closes into an n+ ring around the pair, the tail and their tracks. A p+ ring on VSSA surrounds the well,
# and its sides run on down to a strip along the bottom edge under the output capacitors and the loads' ends.
rect nwell -15.92 15.98 15.92 33.92
foreach {x1 y1 x2 y2} {-15.3 32.3 15.3 33.3  -15.3 16.6 15.3 17.1  -15.3 16.6 -14.8 33.3  14.8 16.6 15.3 33.3} {
    rect hvnsd $x1 $y1 $x2 $y2
    rect hvnsc [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} {-16.94 0.6 16.94 1.3  -16.94 14.96 16.94 15.36  -16.94 0.6 -16.54 34.94  16.54 0.6 16.94 34.94} {
    rect hvpsd $x1 $y1 $x2 $y2
    rect hvpsc [expr {$x1 + 0.08}] [expr {$y1 + 0.08}] [expr {$x2 - 0.08}] [expr {$y2 - 0.08}]
    rect metal1 $x1 $y1 $x2 $y2
}

# The p+ ring's top side has no metal where the AZ gates come down across it.
rect hvpsd -16.94 34.54 16.94 34.94
foreach {x1 x2} {-16.94 -12.45  -11.55 11.55  12.45 16.94} {
    rect hvpsc [expr {$x1 + 0.08}] 34.62 [expr {$x2 - 0.08}] 34.86
    rect metal1 $x1 34.54 $x2 34.94
}

# rings to the rails, the p+ ring also up to the capacitors' bottom plates
# The two links cross the output lanes alike, VSSA on the left and VDDA on the right.
both rect metal2 -18.55 32.55 -14.85 33.05
both via {via2 via3} -18.5 32.6 -17.9 33.0
via via1 -16.89 32.6 -16.59 33.0
via via1 14.9 32.6 15.2 33.0
via {via1 via2 via3 via4} -0.3 0.65 0.3 1.25
rect metal5 -0.35 0.6 0.35 3.0

# supply lines, VSSA on the left and VDDA on the right
both rect metal4 -18.5 2.15 -17.9 63.8

# auto-zero switches: gatep, OUTP and AZ
both rect metal1 -12.545 35.6 -12.285 36.4
both via via1 -12.545 36.0 -12.285 36.3
both rect metal2 -13.8 36.0 -12.285 36.3
both rect metal1 -11.715 35.6 -11.455 36.95
both via {via1 via2} -11.715 36.6 -11.455 36.9
both rect metal3 -16.1 36.6 -11.455 36.9
both rect metal1 -12.205 34.3 -11.795 35.305
both via {via1 via2} -12.15 34.35 -11.85 34.65
rect metal3 -15.2 34.3 15.2 34.7

# substrate tap between the auto-zero switches, on the p+ ring
rect hvpsd -0.5 34.54 0.5 36.1
rect hvpsc -0.3 35.3 0.3 35.9
rect metal1 -0.35 34.54 0.35 35.95

# gates up to the top plates of the coupling capacitors
both rect metal2 -13.8 30.5 -13.4 38.2
both via {via2 via3 via4 via5} -14.0 37.4 -13.2 38.2
both rect metal6 -14.42 37.08 -12.78 40.5

# output lanes: loads at the bottom, output capacitors, pair drains
both rect metal3 -16.1 0.35 -15.7 36.9
both rect metal1 -18.23 0.3 -17.77 0.905
both via via1 -18.15 0.4 -17.85 0.75
both rect metal2 -18.2 0.35 -15.7 0.8
both via via2 -16.1 0.4 -15.7 0.75
both via {via3 via4 via5} -16.3 7.6 -15.5 8.4
both rect metal6 -16.62 7.18 -10.9 8.82
both via via2 -16.1 17.4 -15.7 17.7

# output capacitors' bottom plates to VSSA
# The plates reach the VSSA rail across OUTP's lane, and a stub crosses OUTN's lane alike.
rect metal5 -12.25 2.75 12.25 13.25
both rect metal5 -16.6 2.75 -12.25 3.6
rect metal5 -18.5 2.75 -16.6 3.6
via via4 -18.5 2.8 -17.9 3.55

# loads' far ends to VSSA
both rect metal1 -18.23 55.095 -17.77 55.9
both via via1 -18.2 55.5 -17.8 55.85
both rect metal2 -18.2 55.5 -17.8 63.8
both via via2 -18.2 63.4 -17.8 63.8

# input switches: sources down to the bottom plates, drains and gates up to the buses
array set bus {SEL_COL 57.8 SEL_LO 58.6 SEL_HI 59.4 CAL_LO 60.2 CAL_HI 61.0 RAMP 61.8 VDDA 62.6 VSSA 63.4}
foreach {x gate drain} {-10 SEL_HI CAL_HI  -8 SEL_LO CAL_LO  -6 SEL_COL COL
                        10 VSSA RAMP  8 VSSA RAMP  6 VDDA RAMP} {
    set inward [expr {$x < 0 ? 1 : -1}]
    set d [expr {$x - $inward * 0.415}]
    set s [expr {$x + $inward * 0.415}]
    set g [expr {$x + $inward * 0.45}]
    rect metal1 [expr {$s - 0.13}] 54.85 [expr {$s + 0.13}] 56.0
    via via1 [expr {$s - 0.13}] 54.9 [expr {$s + 0.13}] 55.2
    via via1 [expr {$d - 0.13}] 56.2 [expr {$d + 0.13}] 56.6
    if {$drain eq "COL"} {
        rect metal2 [expr {$d - 0.13}] 56.2 [expr {$d + 0.13}] 64.2
    } else {
        rect metal2 [expr {$d - 0.13}] 56.2 [expr {$d + 0.13}] $bus($drain)
        via via2 [expr {$d - 0.13}] $bus($drain) [expr {$d + 0.13}] [expr {$bus($drain) + 0.4}]
    }
    rect metal1 [expr {$x - $inward * 0.205}] 57.045 [expr {$x + $inward * 0.6}] 57.205
    rect metal1 [expr {$g - 0.15}] 57.045 [expr {$g + 0.15}] $bus($gate)
    via {via1 via2} [expr {$g - 0.15}] $bus($gate) [expr {$g + 0.15}] [expr {$bus($gate) + 0.4}]
}
both rect metal2 -9.8 54.9 -5.4 55.2
both via {via2 via3 via4} -8.9 54.6 -8.3 55.2
both rect metal5 -8.95 53.9 -8.25 55.25
foreach {net y} [array get bus] {rect metal3 -18.5 $y 18.5 [expr {$y + 0.4}]}
via via3 -18.5 63.4 -17.9 63.8
via via3 17.9 62.6 18.5 63.0

# substrate tap between the input switches
rect hvpsd -0.5 55.9 0.5 56.9
rect hvpsc -0.3 56.1 0.3 56.7
rect metal1 -0.3 56.05 0.3 63.4
via {via1 via2} -0.3 63.4 0.3 63.8

# VBN, which the core does not use, on a strip of its own
rect metal3 -15.2 16.3 15.2 16.7

# ports in the order of the schematic
pin COL metal2 -6.415 64.0
foreach net {CAL_LO CAL_HI RAMP SEL_COL SEL_LO SEL_HI} {pin $net metal3 -15 [expr {$bus($net) + 0.2}]}
pin AZ metal3 -15 34.5
pin OUTP metal3 -15.9 2.0
pin OUTN metal3 15.9 2.0
pin VBN metal3 -15 16.5
pin VBP metal2 -14 28.65
pin VDDA metal3 -15 62.8
pin VSSA metal3 -15 63.6

# Magic's own rules, a quick look before the kit's deck
select top cell
drc on
drc check
drc catchup
foreach {why boxes} [drc listall why] {puts "Magic DRC: [llength $boxes] x $why"}
gds write build/layout/comparator_core.gds
quit -noprompt
