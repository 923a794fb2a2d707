# Drawing procs shared by the block scripts. Each script sources this, draws its block in um,
# and ends with finish.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc device {name gencell x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$gencell $name {*}$args
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    move to [expr {$x - $width / 2.0}]um [expr {$y - $height / 2.0}]um
}

proc turn {name} {
    select cell $name
    set bbox [box values]
    set x [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
    set y [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
    rotate 90
    set bbox [box values]
    move to [expr {$x - ([lindex $bbox 2] - [lindex $bbox 0]) / 2.0}]um \
        [expr {$y - ([lindex $bbox 3] - [lindex $bbox 1]) / 2.0}]um
}

# Each metal reaches 0.1 um past the cuts, for the vias' endcap rules.
proc stack {x1 y1 x2 y2 first last} {
    for {set n $first} {$n <= $last + 1} {incr n} {
        rect metal$n [expr {$x1 - 0.1}] [expr {$y1 - 0.1}] [expr {$x2 + 0.1}] [expr {$y2 + 0.1}]
    }
    for {set n $first} {$n <= $last} {incr n} {
        rect via$n $x1 $y1 $x2 $y2
    }
}

proc pin {name layer x1 y1 x2 y2 {index 0}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# the four sides of a 1 um substrate tie ring
proc tie_ring {left bottom right top} {
    return [list $left $bottom $right [expr {$bottom + 1.0}] \
                $left [expr {$top - 1.0}] $right $top \
                $left $bottom [expr {$left + 1.0}] $top \
                [expr {$right - 1.0}] $bottom $right $top]
}

# substrate ties on Metal1 over each rectangle of the list
proc ties {sides} {
    foreach {x1 y1 x2 y2} $sides {
        rect psubdiff $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach {x1 y1 x2 y2} $sides {
        rect psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
    }
}

# Write build/layout/CELL.gds, then add EXTBlock over each rppd.
# Magic leaves EXTBlock (111/0) out of its GDS, and without it neither the kit's
# deck nor a GDS read finds the resistors, so we add it here from the poly.
proc finish {cell} {
    global env
    select clear
    gds write build/layout/$cell.gds
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
body = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0))) + body
block = poly.merged().interacting(body).sized(round(0.2 / layout.dbu))
top.shapes(layout.layer(111, 0)).insert(block)
layout.write(sys.argv[1])
}
    if {[catch {exec -ignorestderr $python - build/layout/$cell.gds $cell << $extblock} message]} {
        puts stderr "$cell: EXTBlock not added: $message"
        exit 1
    }
    quit -noprompt
}
