# naikor_follower: gain shunt and output follower, drawn from the kit's generators

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) naikor_follower
load naikor_follower

proc tie {x1 y1 x2 y2} {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# MF cell pitch, which lays each guard ring exactly over its neighbour's
set pitch 5.62
set finger 0.51

# MF: five RF cells of eight 10 um fingers
# Even diffusions are drains on vdd, odd ones sources on rf_out.
for {set k 0} {$k < 5} {incr k} {
    set x [expr {$k * $pitch}]
    device mf_[expr {$k + 1}] sg13_lv_rfnmos $x 0 w 10 l 0.13 nf 8
    for {set j 0} {$j <= 8} {incr j} {
        set strip [expr {$x + ($j - 4) * $finger}]
        if {$j % 2} {
            rect via2 [expr {$strip - 0.1}] -4.5 [expr {$strip + 0.1}] -0.5
        } else {
            rect via2 [expr {$strip - 0.1}] 0.5 [expr {$strip + 0.1}] 4.5
        }
    }
    rect metal2 [expr {$x - 1.785}] -7.6 [expr {$x + 1.785}] -5.2
}
set rowend [expr {4 * $pitch}]

# vdd and rf_out straps over the row
rect metal3 -19.5 0.4 [expr {$rowend + 2.2}] 4.6
rect metal3 -2.2 -4.6 [expr {$rowend + 2.2}] -0.4

# MF gate bus
rect metal2 -9.0 -8.6 [expr {$rowend + 3.0}] -7.4

# guard rings down to the tie strip
rect metal1 25.21 -28.5 25.5 -5.0

# MT: four rows of 25 fingers, 2 um wide at L = 0.5 um
# Even diffusions are drains on rf_out, odd ones sources on tail_source. The
# rf_out stripes leave to the left and the tail_source stripes to the right,
# so both combs stay on Metal3.
set centre 11.24
set tail_rows 4
set tail_fingers 25
for {set row 0} {$row < $tail_rows} {incr row} {
    set y [expr {-12.0 - 4.0 * $row}]
    device mt_[expr {$row + 1}] sg13_lv_nmos $centre $y w 2 l 0.5 nf $tail_fingers viagate 0 botc 0
    for {set j 0} {$j <= $tail_fingers} {incr j} {
        set strip [expr {$centre - 0.44 * $tail_fingers + 0.88 * $j}]
        if {$j % 2} {
            rect via2 [expr {$strip - 0.1}] [expr {$y - 0.75}] [expr {$strip + 0.1}] [expr {$y - 0.35}]
        } else {
            rect via2 [expr {$strip - 0.1}] [expr {$y + 0.35}] [expr {$strip + 0.1}] [expr {$y + 0.75}]
        }
    }
    rect metal3 -1.6 [expr {$y + 0.25}] 22.3 [expr {$y + 0.85}]
    rect metal3 0.2 [expr {$y - 0.85}] 24.2 [expr {$y - 0.25}]
    rect metal1 -0.6 [expr {$y + 1.115}] [expr {$centre + 0.44 * $tail_fingers - 0.225}] [expr {$y + 1.325}]
}
rect metal3 -1.6 -24.85 -0.8 -0.4
rect metal3 23.4 -35.6 24.2 -11.15
rect metal1 -0.6 -22.885 -0.2 -10.675

# tie strip under the MT rows
tie -1.0 -29.0 26.0 -28.0

# MTAILON: ten 10 um fingers, drains on tail_source, sources on vss
set x 20.0
set y -36.0
device mtailon sg13_lv_nmos $x $y w 10 l 0.13 nf 10 viagate 0
for {set j 0} {$j <= 10} {incr j} {
    set strip [expr {$x - 2.55 + $finger * $j}]
    if {$j % 2} {
        rect via2 [expr {$strip - 0.1}] -40.5 [expr {$strip + 0.1}] -36.5
    } else {
        rect via2 [expr {$strip - 0.1}] -35.5 [expr {$strip + 0.1}] -31.5
    }
}
rect metal3 17.2 -35.6 24.2 -31.4
rect metal3 17.2 -40.6 22.8 -36.4
rect metal3 19.0 -44.9 21.0 -40.6
stack 19.1 -44.8 20.9 -44.2 1 2
rect metal1 15.5 -30.885 22.51 -30.675
rect metal1 17.49 -41.325 22.51 -41.115

# RS across the gate bus end, turned so its contacts face left and right
device rs rppd -9.0 -8.0 w 4 l 0.5 bar 0
turn rs

# RG, fed from MGATEFEED at its top
device rg rppd -14.0 -2.0 w 0.5 l 15.3 bar 0

# gate_ac joins RG, RS and MGATEOFF, then climbs to CC's bottom plate
rect metal2 -20.6 -10.1 -9.305 -9.76
rect metal2 -20.6 -13.3 -20.2 22.2
stack -20.5 21.0 -19.5 22.0 2 4
rect metal5 -19.6 20.9 -18.3 22.1

# MGATEOFF, gate_ac to vss while asleep
# MGATEOFF under MGATECASCODE, gate_ac to vss while asleep
# The small switches are drawn on Metal1 alone, because the generator's own
# Metal2 pads on a single finger break the Metal2 area and spacing rules.
device mgateoff sg13_lv_nmos -17.0 -13.0 w 0.5 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0
device mgatecascode sg13_lv_nmos -19.0 -13.0 w 0.5 l 0.13 nf 1 viagate 0 viasrc 0 viadrn 0
rect metal1 -20.6 -13.1 -19.3 -12.9
rect metal1 -18.7 -13.1 -17.3 -12.9
stack -20.5 -13.2 -20.3 -12.8 1 1
rect metal1 -19.215 -13.8 -18.785 -13.365

# cascode gate up to the vdd strap on Metal3
rect metal1 -19.13 -12.61 -18.87 -11.7
stack -19.1 -11.8 -18.9 -11.6 1 2
rect metal3 -19.1 -11.8 -18.9 0.5
rect metal1 -17.215 -13.8 -16.785 -13.365
rect metal1 -16.895 -13.1 -15.3 -12.9
rect metal1 -15.5 -15.5 -15.3 -12.9

# MGATEFEED, vdd to RG while awake, in its own n-tap ring
device mgatefeed sg13_lv_pmos -17.0 4.0 w 1 l 0.13 nf 1 guard 1 viagate 0 viasrc 0 viadrn 0
rect metal1 -17.4 4.615 -16.6 4.825
rect metal1 -16.885 3.7 -16.155 4.3
stack -16.5 3.8 -16.3 4.2 1 2

# en_n to both gates, on Metal2 above the gate_ac wire and Metal1 below it
rect metal2 -17.1 -9.2 -16.9 3.425
rect metal1 -17.25 3.175 -16.75 3.385
rect via1 -17.1 3.18 -16.9 3.38
stack -17.1 -9.4 -16.9 -9.1 1 1
rect metal1 -17.1 -12.6 -16.9 -9.3

# rg_top from MGATEFEED's drain round to RG
rect via1 -17.355 3.9 -17.155 4.1
rect metal2 -18.8 3.85 -17.155 4.15
rect metal2 -18.8 3.85 -18.4 6.4
rect metal2 -18.8 6.0 -13.82 6.4

# RSH between vdd and d2
device rsh rppd -10.0 12.0 w 10 l 6.2 bar 0
rect metal3 -8.0 0.4 -6.0 8.86
stack -7.9 8.56 -6.1 8.76 2 2

# CC, d2 on the top plate and gate_ac on the bottom plate
device cc cap_cmim $centre 49.6 w 58 l 58 wmax 75 lmax 75
stack -11.0 15.0 -9.0 17.0 2 5
rect metal6 -11.1 14.9 -8.9 21.5

# ties: resistor rings and MGATEOFF to the tie ring
tie -23.0 -16.0 -4.0 -15.0
rect metal1 -23.0 -4.0 -14.8 -3.6
rect metal1 -23.0 11.8 -15.5 12.2
rect metal1 -9.1 -15.0 -8.9 -10.6

# substrate tie ring
set left -24.0
set right 43.0
set bottom -45.0
set top 81.5
ties [tie_ring $left $bottom $right $top]

# ports in the schematic's order, then probe labels
pin vdd metal3 10.0 2.0 11.0 3.0 1
pin vss metal1 [expr {$left + 0.2}] 0.0 [expr {$left + 0.8}] 1.0 2
pin d2 metal6 -10.5 18.0 -9.5 19.0 3
pin vbf metal1 -0.6 -20.0 -0.2 -19.0 4
pin rf_out metal3 -1.6 -20.0 -0.8 -19.0 5
pin en_n metal2 -17.1 -5.0 -16.9 -4.0 6
pin en metal1 15.5 -30.885 16.5 -30.675 7
pin gate metal2 3.0 -8.6 4.0 -7.4
pin gate_ac metal2 -20.6 10.0 -20.2 11.0
pin tail_source metal3 23.4 -20.0 24.2 -19.0
pin rg_top metal2 -18.8 5.0 -18.4 5.5
pin gate_stack metal1 -18.4 -13.1 -17.6 -12.9

finish naikor_follower
