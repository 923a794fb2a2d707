# naikor_bias_dac: iref mirrors and the steered 3-bit DAC, drawn from the kit's generators

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) naikor_bias_dac
load naikor_bias_dac

# unit pitch, small-device pitch and the routing tracks (um)
set pitch 3.6
set column 2.6
set small 2.0
set track_half 0.25

# Every net runs on its own Metal3 track across the block. The nets that reach a small
# device's gate sit beyond 9 um from the centre line, clear of the tallest gate bar
# (MSTEERREP4, 16 um), because a gate drops straight onto its track on Metal2.
set tracks [dict create \
    vss -0.75 follower_source -2.25 detector_feed -3.75 rep1 -5.25 rep2 -6.75 rep4 -8.25 \
    code0 -9.75 code1 -11.25 code2 -12.75 test_en -14.25 vbd -15.75 vbf -17.25 vdd -18.75 \
    vb1 0.75 irep 2.25 dac1 3.75 dac2 5.25 dac4 6.75 \
    code0_n 9.75 code1_n 11.25 code2_n 12.75 test_en_n 14.25]

proc track {net} {
    global tracks
    return [dict get $tracks $net]
}

# via from a unit's Metal2 strip onto a track
proc tap {x net} {
    set y [track $net]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
}

# unit sources
# The order is common-centroid about the middle of the row: every group of two or four
# units sits in mirror pairs, so a linear gradient shifts each weight by the same amount
# and code 3 to 4 (three units against four) keeps its full unit of step. The single
# units MDAC1 and MREF take the two middle slots and MDAC0 and MREP1 the next two, half a
# slot and one and a half slots off centre. The feeds and the irep units take the outer
# slots, and a dummy closes each end so that no unit sits at the edge of the row.
#   slot:  0  1     2      3   4   5   6   7   8   9   10  11  12   13  14  15  16  17  18  19  20  21     22     23
#   unit:  D  det   fol    r0  r2  r4  r4  a4  a4  a2  a0  a1  ref  r1  a2  a4  a4  r4  r4  r2  r0  fol    det    D
set order {
    dummy_left -
    mdetfeed_1 detector_feed  mfolfeed_1 vbf  mrep0_1 irep  mrep2_1 rep2  mrep4_1 rep4  mrep4_2 rep4
    mdac4_1 dac4  mdac4_2 dac4  mdac2_1 dac2  mdac0 vb1  mdac1 dac1
    mref iref  mrep1 rep1  mdac2_2 dac2  mdac4_3 dac4  mdac4_4 dac4
    mrep4_3 rep4  mrep4_4 rep4  mrep2_2 rep2  mrep0_2 irep  mfolfeed_2 vbf  mdetfeed_2 detector_feed
    dummy_right -
}
# Well-tie columns stand after slots 5, 11 and 17 and at both ends of the row, since the
# middle of a 40 um finger is over 20 um from the well's upper and lower ties (LU.a). They
# sit symmetrically, so the centroid holds.
set breaks {5 11 17}
proc slot_x {slot} {
    global pitch column breaks
    set x [expr {$slot * $pitch}]
    foreach after $breaks {
        if {$slot > $after} {
            set x [expr {$x + $column}]
        }
    }
    return $x
}
set columns [list -2.6]
foreach after $breaks {
    lappend columns [expr {([slot_x $after] + [slot_x [expr {$after + 1}]]) / 2.0}]
}

set slot 0
foreach {name net} $order {
    set x [slot_x $slot]
    device $name sg13_lv_pmos $x 0 w 40 l 2 nf 1
    tap [expr {$x - 1.19}] vdd
    if {$net eq "-"} {
        # dummy: drain and gate on vdd as well
        tap [expr {$x + 1.19}] vdd
        rect via2 [expr {$x - 0.3}] -20.32 [expr {$x + 0.3}] -20.12
        rect metal3 [expr {$x - 0.3}] -20.45 [expr {$x + 0.3}] [expr {[track vdd] + $track_half}]
    } else {
        rect via2 [expr {$x - 0.3}] 20.12 [expr {$x + 0.3}] 20.32
        if {$net eq "iref"} {
            # MREF is the diode: its drain joins the gate bus
            rect via2 [expr {$x + 1.09}] 19.4 [expr {$x + 1.29}] 19.8
            rect metal3 [expr {$x + 0.99}] 19.3 [expr {$x + 1.39}] 20.45
        } else {
            tap [expr {$x + 1.19}] $net
        }
    }
    incr slot
}
set units_end [slot_x [expr {$slot - 1}]]
lappend columns [expr {$units_end + 2.6}]

# gate bus on the upper gate bars, and the dummies' vdd bus on the lower ones
rect metal3 -0.9 20.0 [expr {$units_end + 0.9}] 20.45
rect metal3 -0.9 -20.45 [expr {$units_end + 0.9}] -20.0

# small devices, one a column: name, type, w, l, drain, gate, source
# Each strip reaches its track on Metal4 from a via pad on the centre line, and the gate
# drops onto its track on Metal2 from the upper or the lower gate bar.
set devices {
    msteer1 p 2 0.13 vb1 code0_n dac1
    mdump1 p 2 0.13 vss code0 dac1
    msteer2 p 4 0.13 vb1 code1_n dac2
    mdump2 p 4 0.13 vss code1 dac2
    msteer4 p 8 0.13 vb1 code2_n dac4
    mdump4 p 8 0.13 vss code2 dac4
    msteerrep1 p 4 0.13 irep code0_n rep1
    mdumprep1 p 4 0.13 vss code0 rep1
    msteerrep2 p 8 0.13 irep code1_n rep2
    mdumprep2 p 8 0.13 vss code1 rep2
    msteerrep4 p 16 0.13 irep code2_n rep4
    mdumprep4 p 16 0.13 vss code2 rep4
    mdetsw p 2 0.13 vbd test_en_n detector_feed
    minvcode0p p 1 0.13 code0_n code0 vdd
    minvcode1p p 1 0.13 code1_n code1 vdd
    minvcode2p p 1 0.13 code2_n code2 vdd
    minvtestenp p 1 0.13 test_en_n test_en vdd
    - - - - - - -
    mfol n 2 0.5 vbf vbf follower_source
    mfolon n 1 0.13 follower_source vdd vss
    mdet n 2 0.5 vbd vbd vss
    mdetclamp n 0.5 0.13 vbd test_en_n vss
    minvcode0n n 0.5 0.13 code0_n code0 vss
    minvcode1n n 0.5 0.13 code1_n code1 vss
    minvcode2n n 0.5 0.13 code2_n code2 vss
    minvtestenn n 0.5 0.13 test_en_n test_en vss
}

proc strip {x net} {
    set y [track $net]
    rect via2 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] 0.15
    rect metal3 [expr {$x - 0.14}] -0.28 [expr {$x + 0.14}] 0.28
    rect via3 [expr {$x - 0.1}] -0.15 [expr {$x + 0.1}] 0.15
    if {$y > 0} {
        rect metal4 [expr {$x - 0.1}] -0.28 [expr {$x + 0.1}] [expr {$y + $::track_half}]
    } else {
        rect metal4 [expr {$x - 0.1}] [expr {$y - $::track_half}] [expr {$x + 0.1}] 0.28
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
}

set x [expr {$units_end + 5.0}]
foreach {name type w l drain gate source} $devices {
    if {$name eq "-"} {
        # NMOS beyond the well and its tie ring
        set pmos_end [expr {$x - $small}]
        set x [expr {$x + 5.0}]
        continue
    }
    set offset [expr {$l / 2.0 + 0.19}]
    set y [track $gate]
    set sign [expr {$y > 0 ? 1 : -1}]
    if {$w < 1} {
        # The generator's Metal2 gate bar on a 0.5 um finger sits 0.12 um from the strips
        # (M2.b), so the gate is taken up on Metal1 and reaches Metal2 0.4 um further out.
        # The strips and the unused Metal1 bar are enlarged to the minimum areas (M2.d, M1.d).
        device $name sg13_lv_${type}mos $x 0 w $w l $l nf 1 viagate 0
        rect metal1 [expr {$x - 0.13}] [expr {$sign > 0 ? 0.39 : -1.2}] [expr {$x + 0.13}] [expr {$sign > 0 ? 1.2 : -0.39}]
        rect via1 [expr {$x - 0.1}] [expr {$sign * 0.8 - 0.1}] [expr {$x + 0.1}] [expr {$sign * 0.8 + 0.1}]
        rect metal1 [expr {$x - 0.13}] [expr {$sign > 0 ? -0.8 : 0.39}] [expr {$x + 0.13}] [expr {$sign > 0 ? -0.39 : 0.8}]
        set bar 0.65
        rect metal2 [expr {$x - $offset - 0.35}] -0.22 [expr {$x - $offset + 0.1}] 0.22
        rect metal2 [expr {$x + $offset - 0.1}] -0.22 [expr {$x + $offset + 0.35}] 0.22
    } else {
        device $name sg13_lv_${type}mos $x 0 w $w l $l nf 1
        set bar [expr {$w / 2.0 + 0.075}]
        # the unused gate bar, lengthened to the Metal2 minimum area (M2.d)
        set far [expr {-$sign * ($w / 2.0 + 0.865)}]
        rect metal2 [expr {$x - 0.1}] [expr {min(-$sign * $bar, $far)}] [expr {$x + 0.1}] [expr {max(-$sign * $bar, $far)}]
    }
    strip [expr {$x - $offset}] $source
    strip [expr {$x + $offset}] $drain

    if {$y > 0} {
        rect metal2 [expr {$x - 0.1}] $bar [expr {$x + 0.1}] [expr {$y + $track_half}]
    } else {
        rect metal2 [expr {$x - 0.1}] [expr {$y - $track_half}] [expr {$x + 0.1}] [expr {-$bar}]
    }
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    set x [expr {$x + $small}]
}
set nmos_end [expr {$x - $small}]

# tracks
set left -5.0
set right [expr {$nmos_end + 3.0}]
dict for {net y} $tracks {
    rect metal3 $left [expr {$y - $track_half}] $right [expr {$y + $track_half}]
}

# n-well over the units and the small PMOS: a tie ring inside its edge and the columns, on vdd
set well_left -4.6
set well_right [expr {$pmos_end + 2.6}]
set well_bottom -23.2
set well_top 23.2
rect nwell $well_left $well_bottom $well_right $well_top
set ties [list [expr {$well_left + 0.5}] [expr {$well_bottom + 0.5}] [expr {$well_right - 0.5}] [expr {$well_bottom + 1.5}] \
               [expr {$well_left + 0.5}] [expr {$well_top - 1.5}] [expr {$well_right - 0.5}] [expr {$well_top - 0.5}] \
               [expr {$well_right - 1.5}] [expr {$well_bottom + 0.5}] [expr {$well_right - 0.5}] [expr {$well_top - 0.5}]]
foreach x $columns {
    lappend ties [expr {$x - 0.5}] [expr {$well_bottom + 0.5}] [expr {$x + 0.5}] [expr {$well_top - 0.5}]
}
foreach {x1 y1 x2 y2} $ties {
    rect nsubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} $ties {
    rect nsc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}
foreach x $columns {
    stack [expr {$x - 0.3}] -22.2 [expr {$x + 0.3}] -21.8 1 2
    rect metal3 [expr {$x - 0.3}] -22.2 [expr {$x + 0.3}] -20.0
}

# substrate tie ring
set ring_left [expr {$well_left - 3.0}]
set ring_right [expr {$right + 1.0}]
set bottom -27.0
set top 26.5
ties [tie_ring $ring_left $bottom $ring_right $top]

# vss track onto the ring
set y [track vss]
rect metal3 $right [expr {$y - $track_half}] [expr {$ring_right - 0.3}] [expr {$y + $track_half}]
stack [expr {$ring_right - 0.8}] [expr {$y - 0.2}] [expr {$ring_right - 0.4}] [expr {$y + 0.2}] 1 2

# ports in the schematic's order
set index 0
foreach net {vdd vss iref code0 code1 code2 test_en vb1 irep vbf vbd} {
    incr index
    if {$net eq "iref"} {
        pin iref metal3 -0.9 20.0 0.1 20.45 $index
    } else {
        set y [track $net]
        pin $net metal3 [expr {$right - 1.0}] [expr {$y - $track_half}] $right [expr {$y + $track_half}] $index
    }
}

finish naikor_bias_dac
