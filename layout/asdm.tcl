# ============================================================================
# asdm.tcl  Magic script of the macro, blocks placed and wired
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The core sits between the OTA above it and the bias block below it, so p
# runs straight up its own spine column into the OTA's output and the bias
# lines straight down into the bias block.  bias_tail takes the west
# channel and y the east one, so no y, kick or trim line runs beside p or
# a bias line.  vdd is fed from a rail on the west edge, vss from one on
# the east edge.
set gap_ota       6.0
set gap_bias      12.0
set west_channel  12.0
set east_channel  12.0
set edge_margin   6.0

set rail_width    3.0
set wire_width    0.4
set strap_width   2.0

# x of bias_tail's Metal3 run, from the west edge
set tail_x        7.0

# the bias lines' jogs below the core, from the bias block's top edge
array set jog_y {bias_down 4.0  bias_up 8.0}

# core straps from the rails, in the core's own coordinates, where only
# the supply's own column and analog lines are crossed
array set core_strap_y {vdd -50.0  vss -95.0}

set port_sides {
    asdm_ota   {out south  bias_tail west  inp north  inn north}
    asdm_osc   {p east  bias_up east  bias_down east  y east}
    asdm_bias  {bias_up north  bias_down north  bias_tail west  iref south
                freq3 south  freq2 south  freq1 south  freq0 south
                bal4 south  bal3 south  bal2 south  bal1 south  bal0 south}
}

# ============================================================================
# Blocks
# ============================================================================
set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder draw.tcl]
set out_folder [file join [file dirname $script_folder] build layout]
cd $out_folder

drc off
foreach cell {asdm_osc asdm_ota asdm_bias} {
    gds read $cell.gds
}

# Each block's box and the point and layer of every port label, in the
# block's own coordinates.
foreach cell {asdm_osc asdm_ota asdm_bias} {
    load $cell
    select top cell
    set block_box($cell) [box values]
    foreach {port side} [concat [dict get $port_sides $cell] {vdd any vss any}] {
        select clear
        findlabel $port
        lassign [box values] x y
        select area label
        set layer [setlabel layer]
        select clear
        if {$layer eq ""} {
            error "$cell has no label $port"
        }
        set local_pin($cell,$port) [list $x $y $layer]
    }
}

proc box_width {cell} {
    global block_box
    lassign $block_box($cell) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

proc box_height {cell} {
    global block_box
    lassign $block_box($cell) x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# Offsets map a block's own coordinates into the macro's.  The core comes
# first, then the OTA's out is put over the core's p column and the bias
# block's bias_down under the core's.
lassign $block_box(asdm_osc) cx1 cy1 cx2 cy2
set bias_bottom $edge_margin
set core_bottom [expr {$bias_bottom + [box_height asdm_bias] + $gap_bias}]
set ota_bottom [expr {$core_bottom + [box_height asdm_osc] + $gap_ota}]

set offset_y(asdm_osc) [expr {$core_bottom - $cy1}]
set offset_y(asdm_bias) [expr {$bias_bottom - [lindex $block_box(asdm_bias) 1]}]
set offset_y(asdm_ota) [expr {$ota_bottom - [lindex $block_box(asdm_ota) 1]}]

set offset_x(asdm_osc) 0.0
set offset_x(asdm_ota) [expr {[lindex $local_pin(asdm_osc,p) 0] \
    - [lindex $local_pin(asdm_ota,out) 0]}]
set offset_x(asdm_bias) [expr {[lindex $local_pin(asdm_osc,bias_down) 0] \
    - [lindex $local_pin(asdm_bias,bias_down) 0]}]

# the west channel sets x = 0
set west_edge 1e9
set east_edge -1e9
foreach cell {asdm_osc asdm_ota asdm_bias} {
    lassign $block_box($cell) x1 y1 x2 y2
    set west_edge [expr {min($west_edge, $x1 + $offset_x($cell))}]
    set east_edge [expr {max($east_edge, $x2 + $offset_x($cell))}]
}
set shift [expr {$west_channel - $west_edge}]
foreach cell {asdm_osc asdm_ota asdm_bias} {
    set offset_x($cell) [snap [expr {$offset_x($cell) + $shift}]]
    set offset_y($cell) [snap $offset_y($cell)]
}
set macro_width [snap [expr {$east_edge + $shift + $east_channel}]]
set macro_height [snap [expr {$ota_bottom + [box_height asdm_ota] + $edge_margin}]]

proc pin_at {cell port} {
    global local_pin offset_x offset_y
    lassign $local_pin($cell,$port) x y layer
    return [list [expr {$x + $offset_x($cell)}] [expr {$y + $offset_y($cell)}] $layer]
}

load asdm
foreach cell {asdm_osc asdm_ota asdm_bias} {
    lassign $block_box($cell) x1 y1
    set x [snap [expr {$x1 + $offset_x($cell)}]]
    set y [snap [expr {$y1 + $offset_y($cell)}]]
    box $x $y $x $y
    getcell $cell
}

# ============================================================================
# Top wiring
# ============================================================================
proc wire {layer x1 y1 x2 y2} {
    global wire_width
    set half [expr {$wire_width/2.0}]
    paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# A pin's run ends exactly on the macro's edge, so it does not widen the
# abstract.
proc edge_wire {layer x1 y1 x2 y2} {
    global wire_width
    set half [expr {$wire_width/2.0}]
    if {$x1 == $x2} {
        paint_rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } else {
        paint_rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    }
}

proc layer_level {layer} {
    return [dict get {metal3 3 metal4 4 metal5 5} $layer]
}

# Vias from one metal to another at one point, through every level between.
proc via_stack {x y from to} {
    set low [expr {min([layer_level $from], [layer_level $to])}]
    set high [expr {max([layer_level $from], [layer_level $to])}]
    for {set level $low} {$level < $high} {incr level} {
        via $level $x $y
    }
}

# ----------------------------------------------------------------------------
# p
# ----------------------------------------------------------------------------
# One straight Metal4 run up the core's p column into the OTA's output.
lassign [pin_at asdm_osc p] px py player
lassign [pin_at asdm_ota out] ox oy olayer
if {abs($px - $ox) > 0.001 || $player ne "metal4" || $olayer ne "metal4"} {
    error "p and out are not on one Metal4 column"
}
wire metal4 $px $py $ox $oy

# ----------------------------------------------------------------------------
# Bias lines
# ----------------------------------------------------------------------------
# Each core column runs down to its jog, across on Metal5 and down into the
# bias block.  bias_down needs no jog, because the block is placed under it.
set bias_top [expr {$bias_bottom + [box_height asdm_bias]}]
foreach net {bias_down bias_up} {
    lassign [pin_at asdm_osc $net] tx ty
    lassign [pin_at asdm_bias $net] bx by
    set jy [expr {$bias_top + $jog_y($net)}]
    if {abs($tx - $bx) < 0.001} {
        wire metal4 $tx $ty $bx $by
        continue
    }
    wire metal4 $tx $ty $tx $jy
    via 4 $tx $jy
    wire metal5 $tx $jy $bx $jy
    via 4 $bx $jy
    wire metal4 $bx $jy $bx $by
}

# bias_tail runs on Metal3 up the west channel, below the vdd feeds.
lassign [pin_at asdm_bias bias_tail] bx by blayer
lassign [pin_at asdm_ota bias_tail] ox oy olayer
foreach {x y layer} [list $bx $by $blayer $ox $oy $olayer] {
    wire $layer $tail_x $y $x $y
    via_stack $tail_x $y $layer metal3
}
wire metal3 $tail_x $by $tail_x $oy

# ----------------------------------------------------------------------------
# y
# ----------------------------------------------------------------------------
# y leaves the core's column on Metal5 and drops to Metal4 before the vss
# rail, under which it reaches the east edge.
lassign [pin_at asdm_osc y] yx yy
set drop_x [expr {$macro_width - $rail_width - 2.0}]
via 4 $yx $yy
wire metal5 $yx $yy $drop_x $yy
via 4 $drop_x $yy
edge_wire metal4 [expr {$drop_x - $wire_width/2.0}] $yy $macro_width $yy
set macro_pin(y) [list metal4 [expr {$macro_width - 0.2}] $yy]

# ----------------------------------------------------------------------------
# Input and trim pins
# ----------------------------------------------------------------------------
foreach port {inp inn} {
    lassign [pin_at asdm_ota $port] x y layer
    edge_wire $layer $x $y $x $macro_height
    set macro_pin($port) [list $layer $x [expr {$macro_height - 0.2}]]
}
foreach port {iref freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0} {
    lassign [pin_at asdm_bias $port] x y layer
    edge_wire $layer $x $y $x 0
    set macro_pin($port) [list $layer $x 0.2]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------
paint_rect metal5 0 0 $rail_width $macro_height
paint_rect metal5 [expr {$macro_width - $rail_width}] 0 $macro_width $macro_height
set macro_pin(vdd) [list metal5 [expr {$rail_width/2.0}] [expr {$macro_height/2.0}]]
set macro_pin(vss) [list metal5 [expr {$macro_width - $rail_width/2.0}] \
    [expr {$macro_height/2.0}]]
set rail_x(vdd) [expr {$rail_width/2.0}]
set rail_x(vss) [expr {$macro_width - $rail_width/2.0}]

proc strap {layer x1 x2 y} {
    global strap_width
    set half [expr {$strap_width/2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# OTA and bias block rails extend to the rail of their net.
foreach cell {asdm_ota asdm_bias} {
    foreach net {vdd vss} {
        lassign [pin_at $cell $net] x y layer
        strap $layer $x $rail_x($net) $y
        if {$layer ne "metal5"} {
            via_stack $rail_x($net) $y $layer metal5
        }
    }
}

# The core's supply columns take a Metal5 strap each.
foreach net {vdd vss} {
    lassign [pin_at asdm_osc $net] x
    set y [expr {$core_strap_y($net) + $offset_y(asdm_osc)}]
    strap metal5 $x $rail_x($net) $y
    via 4 $x $y
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
set ports {vdd vss inp inn iref freq3 freq2 freq1 freq0 bal4 bal3 bal2 bal1 bal0 y}
foreach port $ports {
    lassign $macro_pin($port) layer x y
    put_label $port $layer $x $y 1
}
# direction and use of each pin in the LEF
foreach port $ports {
    switch $port {
        vdd     { set kind {inout power} }
        vss     { set kind {inout ground} }
        y       { set kind {output signal} }
        default { set kind {input signal} }
    }
    lassign $macro_pin($port) layer x y
    box [snap $x] [snap $y] [snap $x] [snap $y]
    select area label
    port class [lindex $kind 0]
    port use [lindex $kind 1]
    select clear
}

foreach net {p bias_up bias_down} {
    lassign [pin_at asdm_osc $net] x y layer
    put_label $net $layer $x $y 0
}
lassign [pin_at asdm_ota bias_tail] x y layer
put_label bias_tail $layer $x $y 0

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
puts "asdm: 3 blocks, [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x\
 [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
gds write asdm.gds
lef write asdm -hide
quit -noprompt
