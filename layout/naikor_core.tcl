# naikor_core: cascode core of the 1.9 GHz LNA, drawn from the kit's generators

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) naikor_core
load naikor_core

# column pitch, row height and the generator's finger pitch (um)
set pitch 6.03
set upper 12.1
set finger 0.51
set last [expr {9 * $pitch}]
set middle [expr {4.5 * $pitch}]

# ten M1/M2 pairs
# Each M2 sits right above its own M1, so the d1 strap between them is short and
# shared with no other pair. Any capacitance on d1 adds M2's noise.
for {set k 0} {$k < 10} {incr k} {
    set x [expr {$k * $pitch}]
    set n [expr {$k + 1}]
    device m1_$n sg13_lv_rfnmos $x 0 w 10 l 0.13 nf 7
    device m2_$n sg13_lv_rfnmos $x $upper w 10 l 0.13 nf 6

    # d1 strap, then vias: M1 sources to s1, M1 drains and M2 sources to d1, M2 drains to d2
    rect metal3 [expr {$x - 1.9}] 0.4 [expr {$x + 1.9}] [expr {$upper - 0.4}]
    for {set j 0} {$j < 8} {incr j} {
        set strip [expr {$x + (2 * $j - 7) * $finger / 2}]
        if {$j % 2} {
            rect via2 [expr {$strip - 0.1}] -4.5 [expr {$strip + 0.1}] -0.5
        } else {
            rect via2 [expr {$strip - 0.1}] 0.5 [expr {$strip + 0.1}] 4.5
        }
    }
    for {set j 0} {$j < 7} {incr j} {
        set strip [expr {$x + ($j - 3) * $finger}]
        if {$j % 2} {
            rect via2 [expr {$strip - 0.1}] [expr {$upper - 4.5}] [expr {$strip + 0.1}] [expr {$upper - 0.5}]
        } else {
            rect via2 [expr {$strip - 0.1}] [expr {$upper + 0.5}] [expr {$strip + 0.1}] [expr {$upper + 4.5}]
        }
    }
    pin d1_$n metal3 [expr {$x - 0.5}] 5.5 [expr {$x + 0.5}] 6.5

    # gate straps down to g1 and up to g2
    rect metal2 [expr {$x - 1.785}] -7.5 [expr {$x + 1.785}] -5.2
    rect metal2 [expr {$x - 1.53}] [expr {$upper + 5.2}] [expr {$x + 1.53}] 19.0

    # guard rings joined by narrow links
    # Links stay under 0.3 um, since a wider ring would need 0.22 um from the gate ring (M1.e).
    foreach y {-4.5 -2.25 0 2.25 4.5} {
        if {$k < 9} {
            rect metal1 [expr {$x + 2.475}] [expr {$y - 0.14}] [expr {$x + $pitch - 2.475}] [expr {$y + 0.14}]
            rect metal1 [expr {$x + 2.22}] [expr {$upper + $y - 0.14}] [expr {$x + $pitch - 2.22}] [expr {$upper + $y + 0.14}]
        }
    }
    foreach offset {-1.5 0 1.5} {
        rect metal1 [expr {$x + $offset - 0.14}] 5.51 [expr {$x + $offset + 0.14}] 6.59
    }
}
foreach y {-4.5 -2.25 0 2.25 4.5} {
    rect metal1 [expr {$last + 2.475}] [expr {$y - 0.14}] [expr {$last + 4.0}] [expr {$y + 0.14}]
    rect metal1 [expr {$last + 2.22}] [expr {$upper + $y - 0.14}] [expr {$last + 4.0}] [expr {$upper + $y + 0.14}]
}

# mirror reference column at the left end of the rows
# MB1 is one finger of M1's cell and MB2 two fingers of M2's, at the rows' pitch and
# orientation, with a dummy cell on each side. Every dummy terminal is on vss, so LVS drops them.
set mirror [expr {-2 * $pitch}]
foreach {name x} [list dummy1_left [expr {-3 * $pitch}] mb1 $mirror dummy1_right [expr {-$pitch}]] {
    device $name sg13_lv_rfnmos $x 0 w 10 l 0.13 nf 1
}
foreach {name x} [list dummy2_left [expr {-3 * $pitch}] mb2 $mirror dummy2_right [expr {-$pitch}]] {
    device $name sg13_lv_rfnmos $x $upper w 10 l 0.13 nf 2
}

# dummies: strips and gate bars shorted on Metal2, then down to a pad on the link beside them
# Each pad sits midway between two rings, since a pad wider than 0.3 um needs 0.22 um (M1.e).
foreach x [list [expr {-3 * $pitch}] [expr {-$pitch}]] {
    rect metal2 [expr {$x - 0.355}] -5.365 [expr {$x + 0.355}] 5.365
    rect metal2 [expr {$x - 0.61}] [expr {$upper - 5.365}] [expr {$x + 0.61}] [expr {$upper + 5.365}]
}
foreach {x y pad} [list [expr {-3 * $pitch}] 0 [expr {-2.5 * $pitch}] \
                       [expr {-3 * $pitch}] $upper [expr {-2.5 * $pitch}] \
                       [expr {-$pitch}] 0 -3.78 \
                       [expr {-$pitch}] $upper -3.525] {
    rect metal2 $x [expr {$y - 0.2}] [expr {$pad + 0.25}] [expr {$y + 0.2}]
    rect metal1 [expr {$pad - 0.25}] [expr {$y - 0.25}] [expr {$pad + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$pad - 0.13}] [expr {$y - 0.13}] [expr {$pad + 0.13}] [expr {$y + 0.13}]
}

# ring links across the column, to the tie ring and to the first M1/M2 pair
# Ring edges: 0.945 um from the centre for one finger, 1.2 for two, as the generator draws them.
set edges1 [list [expr {-4 * $pitch - 0.1}] [expr {-3 * $pitch - 0.945}] \
                [expr {-3 * $pitch + 0.945}] [expr {$mirror - 0.945}] \
                [expr {$mirror + 0.945}] [expr {-$pitch - 0.945}] \
                [expr {-$pitch + 0.945}] -2.475]
set edges2 [list [expr {-4 * $pitch - 0.1}] [expr {-3 * $pitch - 1.2}] \
                [expr {-3 * $pitch + 1.2}] [expr {$mirror - 1.2}] \
                [expr {$mirror + 1.2}] [expr {-$pitch - 1.2}] \
                [expr {-$pitch + 1.2}] -2.22]
foreach y {-4.5 -2.25 0 2.25 4.5} {
    foreach {x1 x2} $edges1 {
        rect metal1 $x1 [expr {$y - 0.14}] $x2 [expr {$y + 0.14}]
    }
    foreach {x1 x2} $edges2 {
        rect metal1 $x1 [expr {$upper + $y - 0.14}] $x2 [expr {$upper + $y + 0.14}]
    }
}
foreach x [list [expr {-3 * $pitch}] $mirror [expr {-$pitch}]] {
    rect metal1 [expr {$x - 0.14}] 5.51 [expr {$x + 0.14}] 6.59
}

# mirror_mid: MB1 drain (left strip) up to MB2 source (middle strip)
rect metal3 [expr {$mirror - 0.5}] 0.4 [expr {$mirror + 0.2}] [expr {$upper - 0.4}]
rect via2 [expr {$mirror - 0.355}] 0.5 [expr {$mirror - 0.155}] 4.5
rect via2 [expr {$mirror - 0.1}] [expr {$upper - 4.5}] [expr {$mirror + 0.1}] [expr {$upper - 0.5}]

# vb1: MB2 drains and MB1 gate, on Metal4 down to the RB1 and start switch end
foreach offset {-0.51 0.51} {
    set strip [expr {$mirror + $offset}]
    rect via2 [expr {$strip - 0.1}] [expr {$upper + 0.5}] [expr {$strip + 0.1}] [expr {$upper + 4.5}]
}
rect metal3 [expr {$mirror - 0.71}] [expr {$upper + 0.4}] [expr {$mirror + 2.05}] [expr {$upper + 4.7}]
stack [expr {$mirror + 1.45}] [expr {$upper + 2.0}] [expr {$mirror + 1.85}] [expr {$upper + 2.4}] 3 3
rect metal4 [expr {$mirror + 1.35}] -14.3 [expr {$mirror + 1.95}] [expr {$upper + 2.5}]
rect metal2 [expr {$mirror - 0.255}] -7.6 [expr {$mirror + 0.255}] -5.2
# MB1's upper gate bar alone is under the Metal2 minimum area (M2.d), so it is lengthened
rect metal2 [expr {$mirror - 0.255}] 5.075 [expr {$mirror + 0.255}] 5.55
rect metal2 [expr {$mirror - 0.255}] -7.6 [expr {$mirror + 1.95}] -7.0
stack [expr {$mirror + 1.45}] -7.5 [expr {$mirror + 1.85}] -7.1 2 3
stack [expr {$mirror + 1.45}] -14.2 [expr {$mirror + 1.85}] -13.8 3 3
rect metal3 [expr {$mirror + 1.35}] -14.3 1.8 -13.7

# vb2 to MB2's gate, from RB2's vb2 end
rect metal2 [expr {$mirror - 0.3}] [expr {$upper + 5.2}] [expr {$mirror + 0.3}] 28.3
rect metal2 [expr {$mirror - 0.3}] 27.7 -1.52 28.3

# RDEG under the column; its lower end and ring go to the tie ring
set rdeg -19.5
device rdeg rppd $mirror $rdeg w 10 l 2.625 bar 0
rect metal1 [expr {$mirror - 4.98}] [expr {$rdeg - 2.385}] [expr {$mirror + 4.98}] [expr {$rdeg - 1.41}]
rect metal1 [expr {$mirror - 1.0}] -26.0 [expr {$mirror + 1.0}] [expr {$rdeg - 2.2}]

# mirror_source: MB1 source (right strip) down to RDEG's upper end
rect via2 [expr {$mirror + 0.155}] -4.5 [expr {$mirror + 0.355}] -0.5
rect metal3 [expr {$mirror + 0.05}] [expr {$rdeg + 1.35}] [expr {$mirror + 0.6}] -0.4
stack [expr {$mirror + 0.15}] [expr {$rdeg + 1.45}] [expr {$mirror + 0.5}] [expr {$rdeg + 1.66}] 2 2

# source bus, fed from the middle of the row
foreach metal {metal3 metal4} {
    rect $metal -2.1 -4.7 [expr {$last + 2.1}] -0.3
    rect $metal [expr {$middle - 3.1}] -15.6 [expr {$middle + 3.1}] -4.7
}
rect via3 -2.0 -4.6 [expr {$last + 2.0}] -0.4
rect via3 [expr {$middle - 3.0}] -15.5 [expr {$middle + 3.0}] -4.6

# gate loop, fed at the middle of its lower rail
# The feed splits into two equal arms round the loop and the source leaves from
# the middle, so every cell sees the same sum of gate and source wiring. The loop
# is strapped on Metal1 under Metal2 to halve its resistance.
foreach {y1 y2} {-9.0 -7.4 -12.0 -10.4} {
    stack -2.915 [expr {$y1 + 0.1}] [expr {$last + 2.915}] [expr {$y2 - 0.1}] 1 1
}
foreach {x1 x2} [list -3.015 -1.415 [expr {$last + 1.415}] [expr {$last + 3.015}]] {
    rect metal1 $x1 -10.4 $x2 -9.0
    rect metal2 $x1 -10.4 $x2 -9.0
}

# drain bus
rect metal3 -2.0 12.5 [expr {$last + 2.6}] 16.7

# g2 bus
rect metal2 -3.015 18.8 [expr {$last + 3.015}] 20.0

# RB1 under the gate loop, next to the g1 feed
device rb1 rppd 12.0 -14.0 w 0.5 l 15.3 bar 0
turn rb1
rect metal2 19.705 -14.18 20.075 -11.0
rect metal2 1.0 -14.18 4.295 -13.82
rect metal1 10.0 -26.0 14.0 -14.73

# start switch below RB1's vb1 end
# Eight fingers of 5 um. The even diffusions, the outer two among them, are vb1 on a Metal3
# strap, and the four odd ones are g1, joined on Metal4 and brought to the gate loop's corner.
device mstart sg13_lv_nmos 1.5 -21.0 w 5 l 0.13 nf 8
foreach k {0 2 4 6 8} {
    set x [expr {1.5 + ($k - 4) * $finger}]
    rect via2 [expr {$x - 0.1}] -20.5 [expr {$x + 0.1}] -19.0
}
rect metal3 -0.74 -20.6 3.74 -18.9
rect metal3 1.2 -18.9 1.8 -13.9
stack 1.3 -14.2 1.7 -13.8 2 2
foreach k {1 3 5 7} {
    set x [expr {1.5 + ($k - 4) * $finger}]
    rect via2 [expr {$x - 0.1}] -23.0 [expr {$x + 0.1}] -22.0
    rect metal3 [expr {$x - 0.2}] -23.1 [expr {$x + 0.2}] -21.9
    rect via3 [expr {$x - 0.1}] -23.0 [expr {$x + 0.1}] -22.0
}
rect metal4 -1.0 -23.1 3.23 -21.9
rect metal4 -1.0 -23.1 -0.4 -11.5
stack -0.9 -11.9 -0.5 -11.5 2 3
rect metal1 -0.5 -23.825 3.5 -23.615
rect metal1 -0.5 -18.385 3.5 -18.175
rect metal2 -0.385 -18.425 3.385 -18.135
rect metal2 -0.385 -23.865 3.385 -23.575
rect metal2 1.3 -25.0 1.7 -23.575

# RB2 beside CB2
device rb2 rppd -1.7 23.5 w 0.5 l 3.6 bar 0
rect metal2 -1.88 19.5 -1.52 21.6
rect metal2 -1.88 25.4 -1.52 28.5
rect metal1 [expr {-4 * $pitch}] 23.0 -2.43 25.0

# CB2 and CDD, bottom plates joined
# CB2 sits on the g2 bus, which it decouples. CDD only needs vss and vdd on
# TopMetal1, so it takes the far end.
device cb2 cap_cmim [expr {$last + 3.015 - 26.6}] 47.1 w 52 l 52 wmax 75 lmax 75
device cdd cap_cmim $middle 103.6 w 58 l 58 wmax 75 lmax 75
rect metal5 4.085 73.6 56.735 74.1

# g2 up to the top plate of CB2
rect metal2 0.3 19.5 2.5 24.7
stack 0.4 22.6 2.4 24.6 2 5
rect metal6 0.3 22.5 6.0 24.7

# bottom plates to the tie ring
rect metal5 [expr {-4 * $pitch - 1.0}] 100.0 -2.0 104.0
rect metal5 [expr {$last + 2.5}] 45.0 [expr {$last + 5.0}] 49.0
stack [expr {-4 * $pitch - 0.8}] 100.2 [expr {-4 * $pitch - 0.2}] 103.8 1 4
stack [expr {$last + 4.2}] 45.2 [expr {$last + 4.8}] 48.8 1 4

# substrate tie ring
set left [expr {-4 * $pitch - 1.0}]
set right [expr {$last + 5.0}]
set bottom -27.0
set top 135.2
ties [tie_ring $left $bottom $right $top]

# ports in the schematic's order, then probe labels
rect metal6 [expr {$middle - 1.0}] 102.3 [expr {$middle + 1.0}] 104.3
pin vdd metal6 [expr {$middle - 1.0}] 102.3 [expr {$middle + 1.0}] 104.3 1
pin vss metal1 [expr {$left + 0.2}] 0.0 [expr {$left + 0.8}] 1.0 2
pin g1 metal2 [expr {$middle - 0.75}] -12.0 [expr {$middle + 0.75}] -10.4 3
pin s1 metal3 [expr {$middle - 1.0}] -15.5 [expr {$middle + 1.0}] -14.5 4
pin d2 metal3 [expr {$last + 1.6}] 14.0 [expr {$last + 2.6}] 15.2 5
pin vb1 metal2 1.0 -14.18 2.0 -13.82 6
pin vb2 metal2 -1.88 27.5 -1.52 28.5 7
pin start metal2 1.3 -25.0 1.7 -24.6 8
pin g2 metal2 [expr {$middle - 1.0}] 18.8 [expr {$middle + 1.0}] 20.0

finish naikor_core
