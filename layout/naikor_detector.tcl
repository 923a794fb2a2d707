# naikor_detector: test-mode peak detector and its gate to test_pin

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) naikor_detector
load naikor_detector

# Metal4 tracks, one a net, above and below the device row
array set track {
    vdd_top 5.0 vss_top 6.0 en_b 7.0 bias_top 8.0
    replica_source 9.0 detector_gate 10.0 test_pin 11.0 test_en_b 12.0
    vss -5.0 vdd -6.0 en -7.0 bias_gate -8.0
    hold -9.0 vbd -10.0 test_clear -11.0 test_en -12.0
}

# Metal3 column from a strip or plate down or up to its track, with its via
proc column {x from net} {
    global track
    set y $track($net)
    if {$y < $from} {
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] $from
    } else {
        rect metal3 [expr {$x - 0.15}] $from [expr {$x + 0.15}] [expr {$y + 0.2}]
    }
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# One device of the row, centred at x. Even strips take the net below (low), odd strips
# the net above (high). The gates are joined at both ends and leave on the left, down or
# up to their track. A PMOS gets its own well tap on its right.
proc mos {name kind x w l nf low high gate side} {
    global track
    device $name sg13_lv_$kind $x 0 w $w l $l nf $nf
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set left [expr {$x - $half}]
    set right [expr {$x + $half}]

    # source and drain
    if {$nf == 1} {
        set reach [expr {max(0.1, $w / 2.0 - 0.45)}]
        rect via2 [expr {$left - 0.1}] -$reach [expr {$left + 0.1}] $reach
        rect via2 [expr {$right - 0.1}] -$reach [expr {$right + 0.1}] $reach
        column $left [expr {$reach + 0.1}] $low
        column $right [expr {-$reach - 0.1}] $high
    } else {
        set outer [expr {$w / 2.0 - 0.45}]
        for {set i 0} {$i <= $nf} {incr i} {
            set strip [expr {$left + $i * $pitch}]
            if {$i % 2} {
                rect via2 [expr {$strip - 0.1}] 0.35 [expr {$strip + 0.1}] $outer
            } else {
                rect via2 [expr {$strip - 0.1}] -$outer [expr {$strip + 0.1}] -0.35
            }
        }
        set last [expr {$left + (2 * (($nf - 1) / 2) + 1) * $pitch}]
        rect metal3 [expr {$left - 0.15}] [expr {-$outer - 0.1}] [expr {$right + 0.15}] -0.25
        rect metal3 [expr {$left + $pitch - 0.15}] 0.25 [expr {$last + 0.15}] [expr {$outer + 0.1}]
        column $left [expr {-$outer - 0.1}] $low
        column $last [expr {$outer + 0.1}] $high
    }

    # gates
    set jog [expr {$left - 1.0}]
    set first [expr {$left + $pitch / 2.0}]
    set end [expr {$right - $pitch / 2.0}]
    set pad [expr {$l > 0.2 ? 0.14 : 0.1}]
    # Each bar sits 0.15 um outside its pads, since the long-gate generator leaves only
    # 0.1 um between its pads and the strips.
    foreach y [list [expr {-$w / 2.0 - 0.22}] [expr {$w / 2.0 + 0.22}]] {
        set out [expr {$y > 0 ? 0.15 : -0.15}]
        rect metal2 [expr {$end - $pad}] [expr {$y - 0.145}] [expr {$end + $pad}] [expr {$y + 0.145}]
        rect metal2 [expr {$jog - 0.15}] [expr {$y + $out - 0.145}] [expr {$end + $pad}] [expr {$y + $out + 0.145}]
        if {$nf > 1} {
            rect metal1 [expr {$first - 0.215}] [expr {$y - 0.105}] [expr {$end + 0.215}] [expr {$y + 0.105}]
        }
    }
    set edge [expr {$side eq "down" ? -$w / 2.0 - 0.22 : $w / 2.0 + 0.22}]
    set y $track($gate)
    if {$side eq "down"} {
        rect metal2 [expr {$jog - 0.15}] [expr {$y - 0.2}] [expr {$jog + 0.15}] $edge
    } else {
        rect metal2 [expr {$jog - 0.15}] $edge [expr {$jog + 0.15}] [expr {$y + 0.2}]
    }
    stack [expr {$jog - 0.1}] [expr {$y - 0.1}] [expr {$jog + 0.1}] [expr {$y + 0.1}] 2 3

    # well and its tap to vdd
    if {$kind eq "pmos"} {
        set tap [expr {$right + 1.3}]
        rect nwell [expr {$left - 0.6}] [expr {-$w / 2.0 - 0.9}] [expr {$tap + 0.8}] [expr {$w / 2.0 + 0.9}]
        rect nsubdiff [expr {$tap - 0.5}] -0.5 [expr {$tap + 0.5}] 0.5
        rect metal1 [expr {$tap - 0.5}] -0.5 [expr {$tap + 0.5}] 1.4
        rect nsc [expr {$tap - 0.3}] -0.3 [expr {$tap + 0.3}] 0.3
        stack [expr {$tap - 0.1}] 1.0 [expr {$tap + 0.1}] 1.2 1 2
        column $tap 1.2 vdd
        return [expr {$tap + 0.8}]
    }
    return [expr {$right + 0.2}]
}

# resistors, straight, ends on their tracks
# RT and RB split the bias stack, RBD feeds MD's gate
foreach {name x length upper lower} {
    rt 0.0 92 bias_top bias_gate
    rb 3.0 92 replica_source vss
    rbd 6.0 94 detector_gate bias_gate
} {
    device $name rppd $x 0 w 0.5 l $length bar 0
    set end [expr {$length / 2.0 + 0.24}]
    foreach {y net} [list $end $upper -$end $lower] {
        rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        column $x [expr {$y > 0 ? $y + 0.2 : $y - 0.2}] $net
    }

    # guard ring strapped down to the tie ring
    rect metal1 [expr {$x - 0.3}] -49.6 [expr {$x + 0.3}] [expr {-$length / 2.0 - 0.9}]
}

# device row, left to right
set x 11.5
foreach {name kind w l nf low high gate side} {
    mne nmos 1 0.13 1 vss en_b en down
    mpe pmos 2 0.13 1 vdd en_b en down
    mps pmos 2 0.13 1 vdd bias_top en_b up
    mr nmos 5 0.13 1 bias_gate replica_source bias_gate down
    md nmos 5 0.13 4 hold vdd_top detector_gate up
    ms nmos 3 0.5 1 hold vss_top vbd down
    mc nmos 4 0.13 1 hold vss_top test_clear down
    mtn nmos 5 0.13 2 hold test_pin test_en down
    mtp pmos 5 0.13 4 hold test_pin test_en_b up
    mpi pmos 2 0.13 1 vdd test_en_b test_en down
    mni nmos 1 0.13 1 vss test_en_b test_en down
} {
    set half [expr {$nf * ($l + 0.38) / 2.0}]
    set centre [expr {$x + 1.2 + $half}]
    set x [expr {[mos $name $kind $centre $w $l $nf $low $high $gate $side] + 1.5}]
}
set east [expr {$x + 1.0}]

# tracks, vdd joined at the east end, vss taken to the tie ring
foreach {net y} [array get track] {
    set west [expr {[string match vss* $net] ? -3.5 : -0.5}]
    rect metal4 $west [expr {$y - 0.2}] $east [expr {$y + 0.2}]
}
rect metal3 [expr {$east - 0.65}] [expr {$track(vdd) - 0.2}] [expr {$east - 0.35}] [expr {$track(vdd_top) + 0.2}]
foreach net {vdd vdd_top} {
    set y $track($net)
    rect via3 [expr {$east - 0.6}] [expr {$y - 0.1}] [expr {$east - 0.4}] [expr {$y + 0.1}]
}
foreach net {vss vss_top} {
    set y $track($net)
    stack -3.1 [expr {$y - 0.1}] -2.9 [expr {$y + 0.1}] 1 3
}

# CCD above the tracks, bottom plate on detector_gate
device ccd cap_cmim 17.5 25.0 w 18.4 l 18.4
rect metal5 8.0 14.4 9.0 15.6
column 8.5 14.5 detector_gate
stack 8.4 14.4 8.6 14.6 3 4

# CH below the tracks, top plate on hold through TopMetal1, bottom plate on the tie ring
device ch cap_cmim 23.0 -33.0 w 26 l 26 wmax 75 lmax 75
column 13.1 -14.5 hold
stack 12.1 -16.5 14.1 -14.5 3 5
rect metal6 12.0 -21.0 14.2 -14.4
rect metal5 20.0 -50.3 26.0 -46.0
stack 20.2 -50.3 25.8 -49.7 1 4

# substrate tie ring, and a tie row between the devices and CCD
set left -3.5
set right [expr {$east + 1.0}]
set bottom -50.5
set top 50.5
ties [concat [tie_ring $left $bottom $right $top] [list 7.5 13.2 $right 14.0]]

# ports in the schematic's order
rect metal6 16.5 24.0 18.5 26.0
set tag [expr {$east - 2.5}]
pin vdd metal4 $tag [expr {$track(vdd_top) - 0.2}] [expr {$tag + 1.0}] [expr {$track(vdd_top) + 0.2}] 1
pin vss metal1 [expr {$left + 0.2}] 0.0 [expr {$left + 0.8}] 1.0 2
pin rf_out metal6 16.5 24.0 18.5 26.0 3
pin vbd metal4 $tag [expr {$track(vbd) - 0.2}] [expr {$tag + 1.0}] [expr {$track(vbd) + 0.2}] 4
pin test_en metal4 $tag [expr {$track(test_en) - 0.2}] [expr {$tag + 1.0}] [expr {$track(test_en) + 0.2}] 5
pin test_clear metal4 $tag [expr {$track(test_clear) - 0.2}] [expr {$tag + 1.0}] [expr {$track(test_clear) + 0.2}] 6
pin test_pin metal4 $tag [expr {$track(test_pin) - 0.2}] [expr {$tag + 1.0}] [expr {$track(test_pin) + 0.2}] 7
pin en metal4 $tag [expr {$track(en) - 0.2}] [expr {$tag + 1.0}] [expr {$track(en) + 0.2}] 8

finish naikor_detector
