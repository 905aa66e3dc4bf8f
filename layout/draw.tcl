# ============================================================================
# draw.tcl  painting, via and label helpers of the layout scripts
# ============================================================================

# Metal1 and Metal2 pads of Via1 and Via2
set via_pad 0.3

proc snap {value} {
    return [format %.3f [expr {round($value/0.005)*0.005}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box $xa $ya $xb $yb
    paint $layer
}

proc paint_square {layer x y size} {
    set half [expr {$size/2.0}]
    paint_rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Contacts are painted over their pads, never under, so the pads stay whole.
proc via {lower x y} {
    global via_pad
    switch $lower {
        1 { paint_square metal1 $x $y $via_pad; paint_square metal2 $x $y $via_pad
            paint_square via1 $x $y 0.2 }
        2 { paint_square metal2 $x $y $via_pad; paint_square metal3 $x $y $via_pad
            paint_square via2 $x $y 0.2 }
        3 { paint_square metal3 $x $y 0.4; paint_square metal4 $x $y 0.4
            paint_square via3 $x $y 0.2 }
        4 { paint_square metal4 $x $y 0.4; paint_square metal5 $x $y 0.4
            paint_square via4 $x $y 0.2 }
        5 { paint_square metal5 $x $y 0.7; paint_square metal6 $x $y 1.7
            paint_square via5 $x $y 0.7 }
    }
}

proc put_label {name layer x y isport} {
    set x [snap $x]
    set y [snap $y]
    box $x $y $x $y
    label $name c $layer
    if {$isport} {
        select area label
        port make
        select clear
    }
}

# Magic's move takes a direction and a positive distance.
proc move_cell {name dx dy} {
    select cell $name
    if {$dx < 0} {
        move w [expr {-$dx}]um
    } elseif {$dx > 0} {
        move e ${dx}um
    }
    if {$dy < 0} {
        move s [expr {-$dy}]um
    } elseif {$dy > 0} {
        move n ${dy}um
    }
    select clear
}
