# ============================================================================
# asdm.tcl  Magic script of the macro, blocks placed and wired
# ============================================================================

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# The bias block is turned a quarter clockwise and stands in the south-west
# with its trim pins on the west edge.  The core stands east of it, right
# under the OTA, which spans the north, so p runs straight up the core's p
# column into the OTA's output.  The bias lines run straight down the
# core's columns and west under the core into the bias block's corner, and
# bias_tail takes the gap between the bias block and the OTA.  y leaves east,
# so no y, kick or trim line runs beside p or a bias line.  vdd is fed from
# a rail on the west edge, vss from one on the east edge.
set west_channel  6.0
set east_channel  8.0
set gap_core      8.0
set gap_north     8.0
set gap_ota       6.0
set edge_south    4.0
set edge_north    4.0

set rail_width    3.0
set wire_width    0.4
set strap_width   2.0

# the core's vdd feed, its column in the gap west of the core, and the
# rows of the north gap, above the bias block's top edge
set feed_x        4.0
set vdd_row       2.0
set tail_row      5.0
set tail_x        3.0

# the bias block's vss strap, under its south edge
set vss_row       -2.0

# core straps from the supply columns, in the core's own coordinates, where
# only the supply's own column and analog lines are crossed
array set core_strap_y {vdd -50.0  vss -95.0}

# quarter turns clockwise of each block
array set turns {asdm_osc 0  asdm_ota 0  asdm_bias 1}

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
# A block's lower-left corner in the macro is corner($cell).  Magic turns a
# cell about that corner, so a point of the block maps as below.
proc placed_width {cell} {
    global turns
    expr {$turns($cell) % 2 ? [box_height $cell] : [box_width $cell]}
}

proc placed_height {cell} {
    global turns
    expr {$turns($cell) % 2 ? [box_width $cell] : [box_height $cell]}
}

proc to_macro {cell x y} {
    global block_box turns corner
    lassign $block_box($cell) x1 y1
    lassign $corner($cell) cx cy
    set u [expr {$x - $x1}]
    set v [expr {$y - $y1}]
    if {$turns($cell) == 1} {
        return [list [expr {$cx + $v}] [expr {$cy + [box_width $cell] - $u}]]
    }
    return [list [expr {$cx + $u}] [expr {$cy + $v}]]
}

proc pin_at {cell port} {
    global local_pin
    lassign $local_pin($cell,$port) x y layer
    return [concat [to_macro $cell $x $y] $layer]
}

# bias block in the south-west corner
set corner(asdm_bias) [list $west_channel $edge_south]
set bias_east [expr {$west_channel + [placed_width asdm_bias]}]
set bias_top [expr {$edge_south + [placed_height asdm_bias]}]

# OTA over the bias block, the core under the OTA's output
set ota_bottom [expr {$bias_top + $gap_north}]
set core_west [expr {$bias_east + $gap_core}]
lassign $block_box(asdm_osc) cx1 cy1 cx2 cy2
set core_bottom [expr {$ota_bottom - $gap_ota - [box_height asdm_osc]}]
set corner(asdm_osc) [list $core_west $core_bottom]
lassign [pin_at asdm_osc p] px
lassign $block_box(asdm_ota) ox1 oy1
set corner(asdm_ota) [list     [expr {$px - ([lindex $local_pin(asdm_ota,out) 0] - $ox1)}] $ota_bottom]

foreach cell {asdm_osc asdm_ota asdm_bias} {
    set corner($cell) [lmap value $corner($cell) {snap $value}]
}
if {[lindex $corner(asdm_ota) 0] < $west_channel} {
    error "the OTA reaches past the west channel"
}
set macro_width [snap [expr {$core_west + [box_width asdm_osc] + $east_channel}]]
set macro_height [snap [expr {$ota_bottom + [box_height asdm_ota] + $edge_north}]]

load asdm
foreach cell {asdm_osc asdm_ota asdm_bias} {
    lassign $corner($cell) x y
    box $x $y $x $y
    getcell $cell [expr {90 * $turns($cell)}]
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

proc strap {layer x1 x2 y} {
    global strap_width
    set half [expr {$strap_width/2.0}]
    paint_rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc column {layer x y1 y2} {
    global strap_width
    set half [expr {$strap_width/2.0}]
    paint_rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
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
# Each core column runs down past the core and turns west to the bias
# block's corner.  bias_down, whose pin is nearer the corner, stays on
# Metal4, and bias_up crosses it on Metal5.
foreach net {bias_down bias_up} {
    lassign [pin_at asdm_osc $net] tx ty
    lassign [pin_at asdm_bias $net] bx by blayer
    wire metal4 $tx $ty $tx $by
    if {$net eq "bias_down"} {
        wire metal4 $tx $by $bx $by
    } else {
        via 4 $tx $by
        wire metal5 $tx $by $bx $by
        via 4 $bx $by
    }
}

# bias_tail leaves the bias block's corner into the north gap, runs west
# on Metal3 and climbs the OTA's west side to its pin.
lassign [pin_at asdm_bias bias_tail] bx by blayer
lassign [pin_at asdm_ota bias_tail] ox oy olayer
set jog_x [expr {$bias_east + $tail_x}]
set row_y [expr {$bias_top + $tail_row}]
set climb_x [expr {[lindex $corner(asdm_ota) 0] - $tail_x}]
wire $blayer $bx $by $jog_x $by
wire $blayer $jog_x $by $jog_x $row_y
via_stack $jog_x $row_y $blayer metal3
wire metal3 $jog_x $row_y $climb_x $row_y
wire metal3 $climb_x $row_y $climb_x $oy
wire metal3 $climb_x $oy $ox $oy
via_stack $ox $oy metal3 $olayer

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
    edge_wire $layer 0 $y $x $y
    set macro_pin($port) [list $layer 0.2 $y]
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

# OTA rails run the block's width on Metal5 and extend to the rail of
# their net.
foreach net {vdd vss} {
    lassign [pin_at asdm_ota $net] x y layer
    strap $layer $x $rail_x($net) $y
}

# The bias block's rails stand upright once it is turned.  vss takes a
# strap under the block's south edge, vdd one above its north edge, which
# the core's vdd feed joins.
set vdd_y [expr {$bias_top + $vdd_row}]
set vss_y [expr {$edge_south + $vss_row}]
lassign [pin_at asdm_bias vss] x
column metal5 $x $vss_y $edge_south
strap metal5 $x $rail_x(vss) $vss_y
lassign [pin_at asdm_bias vdd] x
column metal5 $x $bias_top $vdd_y
strap metal5 $rail_x(vdd) [expr {$bias_east + $feed_x}] $vdd_y

# The core's supply columns take a Metal5 strap each.  vdd's runs west into
# the gap beside the core and up to the north gap's strap.
foreach net {vdd vss} {
    lassign [pin_at asdm_osc $net] x
    lassign [to_macro asdm_osc 0 $core_strap_y($net)] unused y
    set end [expr {$net eq "vdd" ? $bias_east + $feed_x : $rail_x(vss)}]
    strap metal5 $x $end $y
    via 4 $x $y
    if {$net eq "vdd"} {
        column metal5 $end $y $vdd_y
    }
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
