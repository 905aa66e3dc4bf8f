# ============================================================================
# asdm_ota.tcl  Magic script of the drawn OTA
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One line per schematic device, with the width of one drawn unit.  A device
# of several units is drawn as that many parallel units, which LVS merges
# back into one.  Left and right are the diffusion nets as drawn (drain and
# source are interchangeable in LVS).  Dummies have every terminal on the
# rail of their row, so LVS drops them.  Text after # is a remark.
#   name    type  w    l    units  left    gate       right
set devices [regsub -all -line {\s*#.*$} {
    XMA1    pmos  10   20   1      sum_p   inp        tail_a     # 200 um2 for offset and 1/f
    XMA2    pmos  10   20   1      sum_p   inp        tail_a
    XMA3    pmos  10   20   1      sum_p   inp        tail_a
    XMA4    pmos  10   20   1      sum_p   inp        tail_a
    XMA5    pmos  10   20   1      sum_n   inn        tail_a     # 1x side of pair A
    XMB1    pmos  10   20   1      sum_p   inp        tail_b     # 1x side of pair B
    XMB2    pmos  10   20   1      sum_n   inn        tail_b
    XMB3    pmos  10   20   1      sum_n   inn        tail_b
    XMB4    pmos  10   20   1      sum_n   inn        tail_b
    XMB5    pmos  10   20   1      sum_n   inn        tail_b
    DMI     pmos  10   20   3      vdd     vdd        vdd        # two ends and the centre slot
    XMTA1   pmos  5    20   1      tail_a  bias_tail  vdd        # copy of the bias_tail diode
    XMTA2   pmos  5    20   1      tail_a  bias_tail  vdd
    XMTA3   pmos  5    20   1      tail_a  bias_tail  vdd
    XMTA4   pmos  5    20   1      tail_a  bias_tail  vdd
    XMTB1   pmos  5    20   1      tail_b  bias_tail  vdd
    XMTB2   pmos  5    20   1      tail_b  bias_tail  vdd
    XMTB3   pmos  5    20   1      tail_b  bias_tail  vdd
    XMTB4   pmos  5    20   1      tail_b  bias_tail  vdd
    DMT     pmos  5    20   2      vdd     vdd        vdd
    XMLP    nmos  0.8  150  1      vss     sum_p      sum_p      # one long gate, never a stack
    XMSP1   nmos  0.8  150  1      vss     sum_p      out
    XMSP2   nmos  0.8  150  1      vss     sum_p      out
    XMSP3   nmos  0.8  150  1      vss     sum_p      out
    XMLN    nmos  0.8  150  1      vss     sum_n      sum_n
    XMSN1   nmos  0.8  150  1      vss     sum_n      mirror
    XMSN2   nmos  0.8  150  1      vss     sum_n      mirror
    XMSN3   nmos  0.8  150  1      vss     sum_n      mirror
    DML     nmos  0.8  150  2      vss     vss        vss
    XMPD    pmos  10   30   3      mirror  mirror     vdd        # 30u in 10 um fingers, the cards' widest
    XMPO    pmos  10   30   3      out     mirror     vdd
    DMM     pmos  10   30   2      vdd     vdd        vdd
} {}]

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
# Rows from top to bottom, each unit named in its place from left to right.
# Input row: five inp and five inn units cannot share a centroid on ten
# equal slots, so a dummy takes the centre slot and both sides sit at slot
# 6 of 11 (inp on slots 1 4 7 8 10, inn on 2 3 5 9 11).
# Tail row: A and B in ABBAABBA.  It is drawn gate side down, so tail_a and
# tail_b join the input sources in the channel between the two rows, and it
# is shifted by half a unit so that no stubs of the two rows meet there.
# Loads: each 150 um gate is a row of its own, P and N in PNNPNPPN (both
# centroids at 4.5) with the diodes in the middle.
# Mirror: XMPD and XMPO fingers in ABBAAB.
#   row      bulk  gate side  shift  units
set rows {
    input    vdd   up         0      {DMI XMA1 XMB2 XMB3 XMB1 XMA5 DMI XMA2 XMA3 XMB4 XMA4 XMB5 DMI}
    tail     vdd   down       11.46  {DMT XMTA1 XMTB1 XMTB2 XMTA2 XMTA3 XMTB3 XMTB4 XMTA4 DMT}
    load0    vss   up         0      {DML}
    load1    vss   up         0      {XMSP1}
    load2    vss   up         0      {XMSN1}
    load3    vss   up         0      {XMSN2}
    load4    vss   up         0      {XMLP}
    load5    vss   up         0      {XMLN}
    load6    vss   up         0      {XMSP2}
    load7    vss   up         0      {XMSP3}
    load8    vss   up         0      {XMSN3}
    load9    vss   up         0      {DML}
    mirror   vdd   up         0      {DMM XMPD XMPO XMPO XMPD XMPD XMPO DMM}
}
set device_gap         0.6
set guard_space        0.45
set poly_contact_space 0.35

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Gates leave an upright row upwards and its diffusions and bulk tap
# downwards, so each channel between two rows has an upper half for the row
# above and a lower half for the row below.  Nets that reach more than one
# half run on Metal4 spine columns east of the rows.
set stub_width   0.2
set track_width  0.3
set track_pitch  0.8
set spine_width  0.4
set spine_pitch  1.2
set channel_edge 1.3
set spine_order  {vss vdd sum_p sum_n mirror out}
set rail_width   2.0
set pin_width    0.4
set pin_reach    1.0

# ============================================================================
# Drawing
# ============================================================================
set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder draw.tcl]
set out_folder [file join [file dirname $script_folder] build layout]
file mkdir $out_folder

drc off
load asdm_ota
box 0 0 0 0

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
# Every unit is a kit generator cell with its own guard ring.  The rings of
# neighbours are 0.6 um apart, close enough for their wells to merge, and
# are bridged on Metal1.  The generator puts the ring too close to the gate
# on the side with no poly contact (pSD.i, pSD.j), so the ring is spaced
# out, and its poly contact too close to the diffusion contacts on short
# devices (M1.b, M2.b, V1.b), so that contact is moved out.
foreach {name type width length units left gate right} $devices {
    set device($name) [list $type $width $length $left $gate $right]
    set placed($name) 0
    set wanted($name) $units
}

set row_names {}
foreach {row bulk side shift units} $rows {
    lappend row_names $row
    set row_bulk($row) $bulk
    set row_flipped($row) [expr {$side eq "down"}]
    set row_offset($row) $shift
    set row_cursor($row) 0.0
    set row_height($row) 0.0
    set row_units($row) {}
    foreach name $units {
        lassign $device($name) type width length left gate right
        set unit_name ${name}_$placed($name)
        incr placed($name)

        # Magic refuses a second copy of a cell exactly over the first, so
        # each row is generated at a height of its own before stacking.
        set x $row_cursor($row)
        set y [expr {-100.0 - 20.0*([llength $row_names] - 1)}]
        box [snap $x] [snap $y] [snap $x] [snap $y]
        magic::gencell sg13g2::sg13_lv_$type $unit_name w $width l $length nf 1 \
            guard 1 topc 1 botc 0 set_y_to_guard $guard_space \
            gate_to_polycont $poly_contact_space doports 1
        set cell [instance list celldef $unit_name]
        lassign [cellname list property $cell FIXED_BBOX] fx1 fy1 fx2 fy2
        set fixed_box($unit_name) [list $fx1 $fy1 $fx2 $fy2]
        set origin_x($unit_name) [expr {$x - $fx1}]
        set origin_y($unit_name) [expr {[snap $y] - $fy1}]
        load $cell
        select top cell
        foreach terminal {D G S} {
            findlabel $terminal
            lassign [box values] lx ly
            set terminal_at($unit_name,$terminal) [list $lx $ly]
        }
        load asdm_ota

        # A flipped unit is kept in the coordinates of an upright one whose
        # fixed box lies where the flipped one's does.
        if {$row_flipped($row)} {
            select cell $unit_name
            set before [select bbox]
            upsidedown
            set after [select bbox]
            select clear
            set mirror_y [expr {[lindex $after 1] + [lindex $before 3]}]
            set origin_y($unit_name) [expr {$mirror_y - $origin_y($unit_name) - $fy1 - $fy2}]
            foreach terminal {D G S} {
                lassign $terminal_at($unit_name,$terminal) lx ly
                set terminal_at($unit_name,$terminal) [list $lx [expr {$fy1 + $fy2 - $ly}]]
            }
        }
        set row_cursor($row) [expr {$x + $fx2 - $fx1 + $device_gap}]
        set row_height($row) [expr {max($row_height($row), $fy2 - $fy1)}]
        lappend row_units($row) $unit_name
        set unit_nets($unit_name) [list $left $gate $right]
    }
}
foreach name [array names wanted] {
    if {$placed($name) != $wanted($name)} {
        error "$name is placed $placed($name) times for $wanted($name) units"
    }
}
set row_count [llength $row_names]

# ----------------------------------------------------------------------------
# Channel plan
# ----------------------------------------------------------------------------
# Channel k lies above row k.  Pins are kept in row coordinates until the
# rows are stacked.
proc add_pin {channel half net x where} {
    global pins half_nets
    lappend pins($channel,$half) [list $net $x $where]
    if {[lsearch -exact $half_nets($channel,$half) $net] < 0} {
        lappend half_nets($channel,$half) $net
    }
}

for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach half {upper lower} {
        set half_nets($channel,$half) {}
        set pins($channel,$half) {}
    }
}

set widest 0.0
foreach row $row_names {
    set widest [expr {max($widest, $row_cursor($row) - $device_gap)}]
}
set rows_right $widest
for {set index 0} {$index < $row_count} {incr index} {
    set row [lindex $row_names $index]
    set shift [expr {$rows_right - $row_offset($row) - ($row_cursor($row) - $device_gap)}]
    set gate_channel [list $index lower]
    set diffusion_channel [list [expr {$index + 1}] upper]
    if {$row_flipped($row)} {
        set gate_channel [list [expr {$index + 1}] upper]
        set diffusion_channel [list $index lower]
    }
    foreach name $row_units($row) {
        set origin_x($name) [expr {$origin_x($name) + $shift}]
        lassign $unit_nets($name) left gate right
        lassign $terminal_at($name,G) gx gy
        add_pin {*}$gate_channel $gate [expr {$origin_x($name) + $gx}] [list $name $gy]
        foreach terminal {D S} net [list $left $right] {
            lassign $terminal_at($name,$terminal) tx ty
            add_pin {*}$diffusion_channel $net [expr {$origin_x($name) + $tx}] \
                [list $name $ty]
        }
    }
    set row_shift($row) $shift
    set last_unit [lindex $row_units($row) end]
    set tap_x [expr {$origin_x($last_unit) + [lindex $fixed_box($last_unit) 2]}]
    add_pin [expr {$index + 1}] upper $row_bulk($row) $tap_x [list $last_unit tap]
}

foreach key [array names half_nets] {
    foreach net $half_nets($key) {
        incr half_count($net)
        lappend halves_of($net) $key
    }
}

# A net held by both halves of one channel and nowhere else takes a single
# track at the foot of the upper half, which the pins of the lower half
# reach across that half's tracks.
set joined_nets {}
foreach net [lsort [array names half_count]] {
    if {$half_count($net) != 2 || [lsearch -exact $spine_order $net] >= 0} {
        continue
    }
    lassign [lsort $halves_of($net)] lower_key upper_key
    lassign [split $lower_key ,] channel lower_half
    if {$upper_key ne "$channel,upper" || $lower_half ne "lower"} {
        continue
    }
    set kept {}
    foreach pin $pins($channel,lower) {
        if {[lindex $pin 0] eq $net} {
            lappend pins($channel,upper) $pin
        } else {
            lappend kept $pin
        }
    }
    set pins($channel,lower) $kept
    set half_nets($channel,lower) [lsearch -all -inline -not -exact \
        $half_nets($channel,lower) $net]
    set half_count($net) 1
    lappend joined_nets $net
}

# Only the spine nets may reach more than one half; inp, inn and bias_tail
# leave the cell from their single track.
foreach net [array names half_count] {
    if {$half_count($net) > 1 && [lsearch -exact $spine_order $net] < 0} {
        error "net $net reaches $half_count($net) halves and has no spine column"
    }
}

for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach half {upper lower} {
        set nets [lsort $half_nets($channel,$half)]
        set tail {}
        foreach net $joined_nets {
            if {[lsearch -exact $nets $net] >= 0} {
                set nets [lsearch -all -inline -not -exact $nets $net]
                lappend tail $net
            }
        }
        set tracks_of($channel,$half) [concat $nets $tail]
    }
}

# ----------------------------------------------------------------------------
# Row stacking
# ----------------------------------------------------------------------------
set cursor_y -2.0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set cursor_y [expr {$cursor_y - $channel_edge}]
    foreach half {upper lower} {
        foreach net $tracks_of($channel,$half) {
            set track_y($channel,$half,$net) $cursor_y
            set cursor_y [expr {$cursor_y - $track_pitch}]
        }
        if {[llength $tracks_of($channel,$half)] > 0} {
            set cursor_y [expr {$cursor_y - $track_pitch}]
        }
    }
    set cursor_y [expr {$cursor_y - $channel_edge + $track_pitch}]
    if {$channel < $row_count} {
        set row [lindex $row_names $channel]
        set row_centre($row) [expr {$cursor_y - $row_height($row)/2.0}]
        set cursor_y [expr {$cursor_y - $row_height($row)}]
    }
}

foreach row $row_names {
    foreach name $row_units($row) {
        lassign $fixed_box($name) fx1 fy1 fx2 fy2
        set dx [snap $row_shift($row)]
        set dy [snap [expr {$row_centre($row) - ($fy1 + $fy2)/2.0 - $origin_y($name)}]]
        move_cell $name $dx $dy
        set origin_y($name) [expr {$origin_y($name) + $dy}]
    }
}

# ----------------------------------------------------------------------------
# Ring bridges
# ----------------------------------------------------------------------------
foreach row $row_names {
    set previous ""
    foreach name $row_units($row) {
        lassign $fixed_box($name) fx1 fy1 fx2 fy2
        set centre_y [expr {$origin_y($name) + ($fy1 + $fy2)/2.0}]
        if {$previous ne ""} {
            set from [expr {$origin_x($previous) + [lindex $fixed_box($previous) 2] - 0.08}]
            paint_rect metal1 $from [expr {$centre_y - 0.2}] \
                [expr {$origin_x($name) + $fx1 + 0.08}] [expr {$centre_y + 0.2}]
        }
        set previous $name
    }
}

# ----------------------------------------------------------------------------
# Spine columns
# ----------------------------------------------------------------------------
set spine_x0 [expr {$rows_right + 2.0}]
foreach net $spine_order {
    set spine_x($net) [expr {$spine_x0 + [lsearch -exact $spine_order $net]*$spine_pitch}]
    set spine_extent($net) {}
}

# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------
set half_stub [expr {$stub_width/2.0}]
set half_track [expr {$track_width/2.0}]
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach half {upper lower} {
        foreach net $half_nets($channel,$half) {
            set xs($net) {}
        }
        foreach pin $pins($channel,$half) {
            lassign $pin net x where
            lassign $where name offset
            set yt $track_y($channel,$half,$net)
            if {$offset eq "tap"} {
                lassign $fixed_box($name) fx1 fy1 fx2 fy2
                set ty [expr {$origin_y($name) + ($fy1 + $fy2)/2.0}]
                via 1 $x $ty
            } else {
                set ty [expr {$origin_y($name) + $offset}]
            }
            paint_rect metal2 [expr {$x - $half_stub}] $ty [expr {$x + $half_stub}] $yt

            # Pins of one net that land closer on its track than Via2 and
            # Metal2 may be spaced (V2.b, M2.b) share one via and one pad.
            set shared ""
            foreach other $xs($net) {
                if {abs($other - $x) < 0.51} {
                    set shared $other
                }
            }
            if {$shared eq ""} {
                via 2 $x $yt
            } else {
                set half_pad [expr {$via_pad/2.0}]
                paint_rect metal2 [expr {min($shared, $x) - $half_pad}] [expr {$yt - $half_pad}] \
                    [expr {max($shared, $x) + $half_pad}] [expr {$yt + $half_pad}]
            }
            lappend xs($net) $x
        }
        foreach net $tracks_of($channel,$half) {
            set yt $track_y($channel,$half,$net)
            set x_list $xs($net)
            if {[info exists spine_x($net)]} {
                lappend x_list $spine_x($net)
                via 3 $spine_x($net) $yt
                lappend spine_extent($net) $yt
            }
            set x_list [lsort -real $x_list]
            set track_x($net) [list [lindex $x_list 0] [lindex $x_list end] $yt]
            paint_rect metal3 [expr {[lindex $x_list 0] - 0.2}] [expr {$yt - $half_track}] \
                [expr {[lindex $x_list end] + 0.2}] [expr {$yt + $half_track}]
            if {![info exists label_at($net)]} {
                set label_at($net) [list metal3 [expr {[lindex $x_list 0] - 0.18}] $yt]
            }
        }
        array unset xs
    }
}

# ----------------------------------------------------------------------------
# Rails
# ----------------------------------------------------------------------------
# vdd crosses the input row and vss the middle of the loads, each on
# Metal5 from the west edge to the east edge, tied to its spine column.
proc row_middle {first last} {
    global row_centre
    return [expr {($row_centre($first) + $row_centre($last))/2.0}]
}
set rail_y(vdd) $row_centre(input)
set rail_y(vss) [row_middle load4 load5]
foreach net {vdd vss} {
    foreach offset {-0.5 0.5} {
        set y [expr {$rail_y($net) + $offset}]
        via 4 $spine_x($net) $y
        lappend spine_extent($net) $y
    }
}

# ----------------------------------------------------------------------------
# Spine
# ----------------------------------------------------------------------------
set half_spine [expr {$spine_width/2.0}]
foreach net $spine_order {
    set extent [lsort -real $spine_extent($net)]
    set spine_low($net) [expr {[lindex $extent 0] - 0.2}]
    paint_rect metal4 [expr {$spine_x($net) - $half_spine}] $spine_low($net) \
        [expr {$spine_x($net) + $half_spine}] [expr {[lindex $extent end] + 0.2}]
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Each port reaches its edge of the cell on Metal4: inp and inn north, out
# south, bias_tail west and low.  The supply rails are drawn last and reach
# past the spine, so that only they touch the east edge.
select top cell
lassign [box values] content_x1 content_y1 content_x2 content_y2
set west  [expr {$content_x1 - $pin_reach}]
set east  [expr {$content_x2 + $pin_reach}]
set north [expr {$content_y2 + $pin_reach}]
set south [expr {$content_y1 - $pin_reach}]
set half_pin [expr {$pin_width/2.0}]

# inp and inn rise 3 um either side of the centre dummy
set centre_unit [lindex $row_units(input) 6]
set centre_x [expr {$origin_x($centre_unit) + [lindex $terminal_at($centre_unit,G) 0]}]
foreach net {inp inn} side {-3.0 3.0} {
    set x [expr {$centre_x + $side}]
    set yt [lindex $track_x($net) 2]
    via 3 $x $yt
    paint_rect metal4 [expr {$x - $half_pin}] [expr {$yt - 0.2}] [expr {$x + $half_pin}] $north
    set label_at($net) [list metal4 $x [expr {$north - 0.5}]]
}

# out continues its spine column down to the south edge
set x $spine_x(out)
paint_rect metal4 [expr {$x - $half_spine}] $south [expr {$x + $half_spine}] $spine_low(out)
set label_at(out) [list metal4 $x [expr {$south + 0.5}]]

# bias_tail runs west on its track, then down the west edge to the mirror row
lassign $track_x(bias_tail) x_first x_last yt
set x [expr {$west + $half_pin}]
paint_rect metal3 [expr {$x - 0.2}] [expr {$yt - $half_track}] $x_first [expr {$yt + $half_track}]
via 3 $x $yt
set low_y $row_centre(mirror)
paint_rect metal4 $west $low_y [expr {$west + $pin_width}] [expr {$yt + 0.2}]
set label_at(bias_tail) [list metal4 $x [expr {$low_y + 0.5}]]

set half_rail [expr {$rail_width/2.0}]
foreach net {vdd vss} {
    paint_rect metal5 $west [expr {$rail_y($net) - $half_rail}] \
        $east [expr {$rail_y($net) + $half_rail}]
    set label_at($net) [list metal5 [expr {$west + 1.0}] $rail_y($net)]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
set ports {vdd vss inp inn out bias_tail}
foreach net [lsort [array names label_at]] {
    lassign $label_at($net) layer x y
    put_label $net $layer $x $y [expr {[lsearch -exact $ports $net] >= 0}]
}
foreach net $ports {
    if {![info exists label_at($net)]} {
        error "port $net has no wire"
    }
}

# ----------------------------------------------------------------------------
# Origin
# ----------------------------------------------------------------------------
# The cell is moved so that its lower left corner is the origin, which the
# macro's placement expects.  A selected area holds the paint and labels
# but not the generator cells, which are moved one by one.
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
set dx [snap [expr {-$cell_x1}]]
set dy [snap [expr {-$cell_y1}]]
select area
move to 0 0
select clear
foreach row $row_names {
    foreach name $row_units($row) {
        move_cell $name $dx $dy
    }
}
select top cell
if {[lrange [box values] 0 1] ne {0 0}} {
    error "cell corner at [lrange [box values] 0 1], not at the origin"
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
set unit_count 0
foreach row $row_names {
    incr unit_count [llength $row_units($row)]
}
select top cell
set bbox [box values]
puts "asdm_ota: $unit_count transistors,\
 [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x\
 [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
foreach net $ports {
    findlabel $net
    puts "pin $net [lindex $label_at($net) 0] at [box values]"
}
cd $out_folder
gds write asdm_ota.gds
quit -noprompt
