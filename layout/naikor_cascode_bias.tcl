# naikor_cascode_bias: the replica that sets vb2

source [file join [file dirname [info script]] draw.tcl]

cellname rename (UNNAMED) naikor_cascode_bias
load naikor_cascode_bias

# MREP1, four 10 um fingers; sources on the lower via row, drains on the upper
device mrep1 sg13_lv_nmos 0 0 w 10 l 0.13 nf 4
foreach x {-1.02 0 1.02} {
    rect via2 [expr {$x - 0.1}] -4.5 [expr {$x + 0.1}] -2.5
}
foreach x {-0.51 0.51} {
    rect via2 [expr {$x - 0.1}] 2.5 [expr {$x + 0.1}] 4.5
}
rect metal3 -4.5 -4.6 1.3 -2.4
rect metal3 -1.3 2.4 1.3 4.6

# MREP1 gates joined at both ends, vb1 taken down
foreach y {-5.22 5.22} {
    rect metal1 -0.98 [expr {$y - 0.105}] 0.98 [expr {$y + 0.105}]
    rect metal2 -0.915 [expr {$y - 0.145}] 0.915 [expr {$y + 0.145}]
}
rect metal2 -0.2 -7.5 0.2 -5.075

# MREP2 above, its source on replica_mid and its drain on irep
# The two strips are only 0.51 um apart, so each Metal3 leaves in the opposite direction.
device mrep2 sg13_lv_nmos 0 9 w 1.3 l 0.13 nf 1
rect via2 -0.355 8.6 -0.155 9.4
rect via2 0.155 8.6 0.355 9.4
rect metal3 -0.405 4.6 -0.105 9.5
rect metal3 0.105 7.72 0.405 9.5
rect metal3 0.105 7.72 3.2 8.13

# RDIODE beside MREP2, irep below and vb2 above
device rdiode rppd 3.0 9.0 w 0.5 l 1.67 bar 0
rect metal2 2.7 7.7 3.3 8.15
rect via2 2.9 7.825 3.1 8.025
rect metal2 -0.3 7.5 0.3 8.275
rect metal2 -0.1 9.725 0.1 10.26
rect metal2 -0.1 9.9 3.18 10.26
rect metal1 3.75 8.8 5.1 9.2

# vdd only passes through this block
rect metal2 4.6 -2.0 5.4 -1.0

# substrate tie ring
set left -5.0
set right 6.0
set bottom -9.0
set top 13.0
ties [tie_ring $left $bottom $right $top]
stack -4.7 -4.4 -4.3 -2.6 1 2

# ports in the schematic's order
pin vdd metal2 4.6 -2.0 5.4 -1.0 1
pin vss metal1 [expr {$left + 0.2}] 0.0 [expr {$left + 0.8}] 1.0 2
pin vb1 metal2 -0.2 -7.5 0.2 -7.0 3
pin irep metal3 1.5 7.72 2.0 8.13 4
pin vb2 metal2 1.5 9.9 2.0 10.26 5

finish naikor_cascode_bias
