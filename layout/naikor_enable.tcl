# naikor_enable: power-down switches, test_en gate and wake-up assist, drawn from the kit's generators

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) naikor_enable
load naikor_enable

# The NMOS row sits under a channel of Metal3 tracks, one per net, and the PMOS row over it.
# Every terminal climbs to its track on a stub: Metal2 from below, Metal4 from above, so
# the two rows' stubs never meet.
set nets {
    vdd vss en test_en iref ref test_on vb1 vb2 vbf en_n start
    pin_on pin_on_n test_on_n nand_mid en_b delay1 delay1_n delay1_b delay2 delay2_n delay2_b
    delay3 pull_mid pull pull_n boost_mid boost boost_n late_mid late pin_on_mid start_mid
    bank pull_stack pull_source sense copy sense_stack sink sink_mid vb1_pull vb1_bank vb2_pull
}
set left 0.0
set right 372.0
set channel 4.0
set index 0
foreach net $nets {
    set track($net) [expr {$channel + 0.8 * $index}]
    set reach($net) {}
    incr index
}
set ceiling [expr {$channel + 0.8 * $index + 3.0}]

proc pitch {length} {
    return [expr {$length + 0.38}]
}

# Metal2 stub from y to the net's track
proc rise {x y net} {
    global track reach
    lappend reach($net) $x
    set end [expr {$track($net) + ($y < $track($net) ? 0.15 : -0.15)}]
    rect metal2 [expr {$x - 0.1}] [expr {min($y, $end)}] [expr {$x + 0.1}] [expr {max($y, $end)}]
    rect via2 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
}

# Metal4 stub down from y to the net's track
proc fall {x y net} {
    global track reach
    lappend reach($net) $x
    rect metal4 [expr {$x - 0.1}] [expr {$track($net) - 0.15}] [expr {$x + 0.1}] $y
    rect via3 [expr {$x - 0.1}] [expr {$track($net) - 0.1}] [expr {$x + 0.1}] [expr {$track($net) + 0.1}]
}

# One MOS of nf fingers of width w. The even diffusions are drains and the odd ones sources,
# as the generator labels them. Gates are joined by a Metal1 bar over the contacts on the
# channel side and tapped beyond the last diffusion. Returns the x where the next device may start.
proc mos {name kind x top w l nf drain gate source} {
    set p [pitch $l]
    set half [expr {$nf * $p / 2.0}]
    set cx [expr {$x + $half + 0.2}]
    set pad [expr {$l - 0.04 > 0.26 ? $l - 0.04 : 0.26}]
    if {$kind eq "n"} {
        set cy [expr {$top - $w / 2.0 - 0.37}]
        set side 1
        device $name sg13_lv_nmos $cx $cy w $w l $l nf $nf viagate 0
    } else {
        set cy [expr {$top + $w / 2.0 + 0.37}]
        set side -1
        device $name sg13_lv_pmos $cx $cy w $w l $l nf $nf viagate 0
    }
    set first [expr {$cx - $half + $p / 2.0 - $pad / 2.0}]
    set last [expr {$cx + $half}]
    set tap [expr {$last + 0.9}]

    # gate bars, the tapped one toward the channel
    foreach s {1 -1} {
        set y1 [expr {$cy + $s * ($w / 2.0 + 0.14)}]
        set y2 [expr {$cy + $s * ($w / 2.0 + 0.35)}]
        set end [expr {$s == $side ? $tap + 0.2 : $last + 0.35}]
        rect metal1 $first [expr {min($y1, $y2)}] $end [expr {max($y1, $y2)}]
    }
    set ygate [expr {$cy + $side * ($w / 2.0 + 0.245)}]
    if {$kind eq "n"} {
        stack [expr {$tap - 0.1}] [expr {$ygate - 0.1}] [expr {$tap + 0.1}] [expr {$ygate + 0.1}] 1 1
        rise $tap [expr {$ygate - 0.15}] $gate
    } else {
        stack [expr {$tap - 0.1}] [expr {$ygate - 0.1}] [expr {$tap + 0.1}] [expr {$ygate + 0.1}] 1 3
        fall $tap [expr {$ygate + 0.15}] $gate
    }

    # drains and sources
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$cx - $half + $j * $p}]
        set net [expr {$j % 2 ? $source : $drain}]
        if {$kind eq "n"} {
            rise $xs $cy $net
        } else {
            rect metal2 [expr {$xs - 0.1}] [expr {$cy - 0.4}] [expr {$xs + 0.1}] [expr {$cy + 0.4}]
            rect via2 [expr {$xs - 0.1}] [expr {$cy - 0.1}] [expr {$xs + 0.1}] [expr {$cy + 0.1}]
            rect metal3 [expr {$xs - 0.1}] [expr {$cy - 0.375}] [expr {$xs + 0.1}] [expr {$cy + 0.375}]
            rect via3 [expr {$xs - 0.1}] [expr {$cy - 0.1}] [expr {$xs + 0.1}] [expr {$cy + 0.1}]
            fall $xs [expr {$cy + 0.15}] $net
        }
    }
    return [expr {$tap + 1.4}]
}

# A short rppd standing in the NMOS row, top end to the first net. The bottom end's
# stub runs up beside the body.
proc standing {name x top w l upper lower} {
    set cx [expr {$x + $w / 2.0 + 0.8}]
    set cy [expr {$top - $l / 2.0 - 1.17}]
    device $name rppd $cx $cy w $w l $l bar 0
    rise $cx [expr {$cy + $l / 2.0 + 0.24}] $upper
    set ybottom [expr {$cy - $l / 2.0 - 0.24}]
    set xside [expr {$cx + $w / 2.0 + 1.3}]
    rect metal1 [expr {$cx - 0.1}] -41.5 [expr {$cx + 0.1}] [expr {$cy - $l / 2.0 - 0.95}]
    rect metal2 [expr {$cx - 0.2}] [expr {$ybottom - 0.15}] [expr {$xside + 0.1}] [expr {$ybottom + 0.15}]
    rise $xside $ybottom $lower
    return [expr {$xside + 1.4}]
}

# p-tap column beside the 40 um fingers, which the strips above and below don't reach (LU.b)
proc ptap {x} {
    rect psubdiff $x -41.4 [expr {$x + 1.0}] 2.0
    rect metal1 $x -41.4 [expr {$x + 1.0}] 2.0
    rect psc [expr {$x + 0.15}] -41.25 [expr {$x + 0.85}] 0.15
    return [expr {$x + 2.2}]
}

# NMOS row, tops at y = 0
set x 8.0
foreach {name w l nf drain gate source} {
    MINVENN 0.5 0.13 1 en_n en vss
    MREFN 2 0.13 1 iref pin_on ref
    MOFFVB1 0.5 0.13 1 vb1 en_n vss
    MOFFVB2 0.5 0.13 1 vb2 en_n vss
    MOFFVBF 0.5 0.13 1 vbf en_n vss
    MNANDN1 1 0.13 1 test_on_n test_en nand_mid
    MNANDN2 1 0.13 1 nand_mid en vss
    MTESTONN 1 0.13 1 test_on test_on_n vss
    MENBN 0.5 0.13 1 en_b en_n vss
    MDELAYRST1 0.5 0.13 1 delay1 en_n vss
    MDELAYA1N 0.5 0.13 1 delay1_n delay1 vss
    MDELAYB1N 0.5 0.13 1 delay1_b delay1_n vss
    MDELAYRST2 0.5 0.13 1 delay2 en_n vss
    MDELAYA2N 0.5 0.13 1 delay2_n delay2 vss
    MDELAYB2N 0.5 0.13 1 delay2_b delay2_n vss
    MDELAYRST3 0.5 0.13 1 delay3 en_n vss
    MPULLN1 0.5 0.13 1 pull en_n vss
    MPULLN2 0.5 0.13 1 pull delay1_b vss
    MPULLINVN 0.5 0.13 1 pull_n pull vss
    MBOOSTN1 0.5 0.13 1 boost en_n vss
    MBOOSTN2 0.5 0.13 1 boost delay2_b vss
    MBOOSTINVN 0.5 0.13 1 boost_n boost vss
    MLATEN1 0.5 0.13 1 late pull vss
    MLATEN2 0.5 0.13 1 late boost_n vss
    MPINONN1 0.5 0.13 1 pin_on en_n vss
    MPINONN2 0.5 0.13 1 pin_on boost vss
    MPINONINVN 0.5 0.13 1 pin_on_n pin_on vss
    MSTARTGATEN1 1 0.13 1 start en_n vss
    MSTARTGATEN2 1 0.13 1 start delay3 vss
    PTAP - - - - - -
    MBANKTGN 40 0.13 1 bank boost ref
    PTAP - - - - - -
    MPULLREF1 8 0.13 1 bank pull pull_stack
    MPULLREF2 8 0.13 1 pull_stack pull pull_source
    MPINPROBEN1 4 0.13 1 iref boost sense_stack
    MPINPROBEN2 4 0.13 1 sense_stack boost sense
    MPRESETN 4 0.13 1 sense pull bank
    MCOPYDIODE 4 1 1 copy copy vss
    MSINKSW1 8 0.13 1 bank late sink_mid
    MSINKSW2 8 0.13 1 sink_mid late sink
    MVB1BANK 10 0.13 7 vb1 vb1 vb1_bank
    MVB1BANKSW 10 0.13 2 vb1_bank pull vss
} {
    if {$name eq "PTAP"} {
        set x [ptap $x]
    } else {
        set x [mos [string tolower $name] n $x 0.0 $w $l $nf $drain $gate $source]
    }
}
for {set k 1} {$k <= 13} {incr k} {
    set x [mos msink_$k n $x 0.0 4 1 1 sink copy vss]
}
set x [standing rpullref $x 0.0 1 7.4676 pull_source vss]
set x [standing rpullvb1 $x 0.0 1 7.8545 vb1_pull vb1]
set x [standing rpullvb2 $x 0.0 1 5.5330 vb2_pull vb2]
set nmos_end $x

# n-tap column beside the 40 um fingers, which the strips above and below don't reach (LU.a)
proc ntap {x bottom} {
    rect ntapdiff $x [expr {$bottom - 1.0}] [expr {$x + 1.0}] [expr {$bottom + 41.5}]
    rect metal1 $x [expr {$bottom - 1.0}] [expr {$x + 1.0}] [expr {$bottom + 41.5}]
    rect nsc [expr {$x + 0.15}] [expr {$bottom - 0.85}] [expr {$x + 0.85}] [expr {$bottom + 41.35}]
    return [expr {$x + 2.2}]
}

# PMOS row, bottoms above the channel, in one NWell between two n-tap strips
# MPROBE, MCOPY and the bank are single 40 um fingers, as MREF is. The kit's model gives
# four 10 um fingers about 0.12 V less VSG at the same current density, which left
# ref 90 mV high through the whole wake-up assist.
set bottom [expr {$ceiling + 2.5}]
set x 8.0
foreach {name w l nf drain gate source} {
    MINVENP 1 0.13 1 en_n en vdd
    MREFP 2 0.13 1 iref pin_on_n ref
    MREFOFF 1 0.13 1 ref en vdd
    MNANDP1 1 0.13 1 test_on_n test_en vdd
    MNANDP2 1 0.13 1 test_on_n en vdd
    MTESTONP 2 0.13 1 test_on test_on_n vdd
    MENBP 1 0.26 1 en_b en_n vdd
    MDELAYA1P 1 0.13 1 delay1_n delay1 vdd
    MDELAYB1P 1 0.26 1 delay1_b delay1_n vdd
    MDELAYA2P 1 0.13 1 delay2_n delay2 vdd
    MDELAYB2P 2 0.26 1 delay2_b delay2_n vdd
    MPULLP1 4 0.5 1 pull_mid en_n vdd
    MPULLP2 4 0.5 1 pull delay1_b pull_mid
    MPULLINVP 2 0.13 1 pull_n pull vdd
    MBOOSTP1 4 0.5 1 boost_mid en_n vdd
    MBOOSTP2 4 0.5 1 boost delay2_b boost_mid
    MBOOSTINVP 2 0.13 1 boost_n boost vdd
    MLATEP1 4 0.5 1 late_mid pull vdd
    MLATEP2 4 0.5 1 late boost_n late_mid
    MPINONP1 4 0.5 1 pin_on_mid en_n vdd
    MPINONP2 4 0.5 1 pin_on boost pin_on_mid
    MPINONINVP 2 0.13 1 pin_on_n pin_on vdd
    MSTARTGATEP1 4 0.5 1 start_mid en_n vdd
    MSTARTGATEP2 4 0.5 1 start delay3 start_mid
    MBANKTGP 40 0.13 1 bank boost_n ref
    MBANKTIE 0.5 0.13 1 bank boost vdd
    NTAP - - - - - -
    MPROBE 40 2 1 sense sense vdd
    MCOPY 40 2 1 copy sense vdd
    NTAP - - - - - -
    MPROBETIE 0.5 0.13 1 sense boost vdd
    MPINPROBEP 2 0.26 1 iref boost_n sense
    MPRESETP 4 0.13 1 sense pull_n bank
    MPULLVB1 8 0.26 1 vb1_pull pull_n vdd
    MPULLVB2 4 0.26 1 vb2_pull pull_n vdd
} {
    if {$name eq "NTAP"} {
        set x [ntap $x $bottom]
    } else {
        set x [mos [string tolower $name] p $x $bottom $w $l $nf $drain $gate $source]
    }
}
for {set k 1} {$k <= 12} {incr k} {
    set x [mos mbank_$k p $x $bottom 40 2 1 bank bank vdd]
    if {$k % 3 == 0} {
        set x [ntap $x $bottom]
    }
}
set pmos_end $x
set ntap [expr {$bottom + 40.74 + 1.0}]
set ntap_low [expr {$bottom - 1.5}]
rect nwell 6.5 [expr {$ntap_low - 0.5}] [expr {$pmos_end + 0.5}] [expr {$ntap + 1.5}]
foreach y [list $ntap_low $ntap] {
    rect ntapdiff 7.0 $y [expr {$pmos_end}] [expr {$y + 1.0}]
    rect metal1 7.0 $y [expr {$pmos_end}] [expr {$y + 1.0}]
    rect nsc 7.15 [expr {$y + 0.15}] [expr {$pmos_end - 0.15}] [expr {$y + 0.85}]
    stack 7.1 [expr {$y + 0.3}] 7.5 [expr {$y + 0.7}] 1 3
}
fall 7.3 [expr {$ntap + 0.5}] vdd

# the one-shot's long resistors, lying under the NMOS row, their ends left and right of it
proc lying {name x y l upper lower} {
    set cx [expr {$x + $l / 2.0 + 0.24}]
    device $name rppd $cx $y w 0.5 l $l bar 0
    turn $name
    rise $x $y $upper
    rise [expr {$x + $l + 0.48}] $y $lower
}
lying rdelay2 3.0 -46.0 275.30 delay1_b delay2
lying rdelay1 4.5 -49.5 230.70 en_b delay1
lying rdelay3 258.0 -53.0 74.82 delay2_b delay3

# the one-shot's capacitors right of the PMOS row: top plates up from below, bottom plates to vss
set cy [expr {$bottom + 12.0}]
foreach {name cx net} {cdelay1 290.0 delay1 cdelay2 313.0 delay2 cdelay3 336.0 delay3} {
    device $name cap_cmim $cx $cy w 18 l 18
    rect metal6 [expr {$cx - 1.1}] [expr {$cy - 14.1}] [expr {$cx + 1.1}] [expr {$cy - 8.0}]
    stack [expr {$cx - 1.0}] [expr {$cy - 14.0}] [expr {$cx + 1.0}] [expr {$cy - 12.0}] 2 5
    rise $cx [expr {$cy - 13.0}] $net
    rect metal5 [expr {$cx + 9.0}] [expr {$cy - 1.0}] [expr {$cx + 11.5}] [expr {$cy + 1.0}]
    stack [expr {$cx + 10.5}] [expr {$cy - 0.9}] [expr {$cx + 11.3}] [expr {$cy + 0.9}] 2 4
    rise [expr {$cx + 10.9}] [expr {$cy - 0.9}] vss
}

# resistor guard rings down to the floor
rect metal1 149.9 -55.5 150.1 -46.75
rect metal1 299.9 -55.5 300.1 -53.75

# substrate ties: strips over and under the NMOS row, and the ring
set floor -56.0
set roof [expr {$ntap + 4.0}]
ties [concat [list 6.0 1.0 [expr {$nmos_end + 1.0}] 2.0 6.0 -42.2 [expr {$nmos_end + 1.0}] -41.4] \
          [tie_ring $left $floor $right $roof]]
rect metal1 [expr {$left + 1.0}] 1.0 6.0 2.0
rect metal1 [expr {$left + 1.0}] -42.2 6.0 -41.4
stack 6.6 1.3 7.0 1.7 1 1
rise 6.8 1.5 vss

# tracks, each only as long as its stubs need; the ports' tracks run on to the left edge
set ports {vdd vss en test_en iref ref test_on vb1 vb2 vbf en_n start}
foreach net $nets {
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lsearch $ports $net] >= 0 ? $left + 1.5 : [lindex $xs 0] - 0.3}]
    rect metal3 $x1 [expr {$track($net) - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$track($net) + 0.15}]
}

# ports on their tracks, in the schematic's order
set port 1
foreach net $ports {
    pin $net metal3 [expr {$left + 1.6}] [expr {$track($net) - 0.15}] [expr {$left + 2.6}] [expr {$track($net) + 0.15}] $port
    incr port
}

finish naikor_enable
