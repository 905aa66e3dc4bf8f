# ============================================================================
# asdm_osc.tcl  Magic script of the drawn oscillator core
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One line per schematic device, in row order from left to right, with the
# spine of shared nets to the right of every row.  Left and right are the
# diffusion nets as drawn (drain and source are interchangeable in LVS), so
# the net nearer p or the spine goes on the right.  A device of more than
# one finger is drawn as that many parallel units of w/fingers, which LVS
# merges back into one.  A device whose gate side is down is drawn upside
# down, so its gate joins the channel below the row and its diffusions the
# one above.  MP2 and MN1 are drawn so, which keeps all of a1 in the channel
# between the two logic rows.
#   name    type  w     l     fingers  row        left     gate       right    gate side
set devices {
    XMDP    pmos  0.5   5     1        logic_p    vdd      dump       dump     up
    XMP6    pmos  2     0.13  1        logic_p    vdd      yb         y        up
    XMP5    pmos  1     0.13  1        logic_p    vdd      a2         yb       up
    XMP4    pmos  2     0.13  1        logic_p    vdd      a3         kick     up
    XMP3    pmos  1     0.13  1        logic_p    vdd      a2         a3       up
    XMSUD   pmos  0.5   0.5   1        logic_p    dump     yb         nu       up
    XMP1    pmos  2.5   1     1        logic_p    vdd      p          a1       up
    XMP2    pmos  0.3   0.2   1        logic_p    vdd      a1         a2       down
    XMSUP   pmos  0.5   0.5   1        logic_p    nu       y          p        up
    XMDN3   nmos  0.15  15    1        logic_n    vss      dump       dump_s2  up
    XMDN2   nmos  0.15  15    1        logic_n    dump_s2  dump       dump_s1  up
    XMDN1   nmos  0.15  15    1        logic_n    dump_s1  dump       dump     up
    XMN6    nmos  0.5   0.13  1        logic_n    vss      yb         y        up
    XMN5    nmos  0.15  0.3   1        logic_n    vss      a2         yb       up
    XMN4    nmos  0.3   0.13  1        logic_n    vss      a3         kick     up
    XMN3    nmos  0.15  0.3   1        logic_n    vss      a2         a3       up
    XMSDD   nmos  0.3   0.5   1        logic_n    dump     yb         nd       up
    XMN1    nmos  0.4   12    1        logic_n    vss      p          a1       down
    XMN2    nmos  0.15  0.4   1        logic_n    vss      a1         a2       up
    XMSDP   nmos  0.3   0.5   1        logic_n    nd       y          p        up
    DMU1    pmos  2.5   10    1        source_p   vdd      vdd        vdd      up
    XMU1    pmos  2.5   10    1        source_p   vdd      bias_up    nu       up
    XMU2    pmos  2.5   10    1        source_p   vdd      bias_up    nu       up
    XMU3    pmos  2.5   10    1        source_p   vdd      bias_up    nu       up
    XMU4    pmos  2.5   10    1        source_p   vdd      bias_up    nu       up
    DMU2    pmos  2.5   10    1        source_p   vdd      vdd        vdd      up
    DMD1    nmos  0.3   40    1        source_n1  vss      vss        vss      up
    XMD1    nmos  0.3   40    1        source_n2  vss      bias_down  nd       up
    XMD2    nmos  0.3   40    1        source_n3  vss      bias_down  nd       up
    XMD3    nmos  0.3   40    1        source_n4  vss      bias_down  nd       up
    XMD4    nmos  0.3   40    1        source_n5  vss      bias_down  nd       up
    DMD2    nmos  0.3   40    1        source_n6  vss      vss        vss      up
}

# The 40 um discharge units are stacked one to a row, so that the row of
# units runs down the spine and nd stays short.
#   row        bulk
set rows {
    logic_p    vdd
    logic_n    vss
    source_p   vdd
    source_n1  vss
    source_n2  vss
    source_n3  vss
    source_n4  vss
    source_n5  vss
    source_n6  vss
}
set device_gap         0.6
set guard_space        0.45
set poly_contact_space 0.35

# ----------------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------------
# Eight by eight units, top row first: a ring of dummies (D), C3 in the
# centre two by two, and C1 and C2 on a checkerboard that is symmetric about
# the centre.  Thirteen units each cannot both be symmetric, so one mirrored
# pair beside C3 is split (fourth row, third column, is C2 against the C1 in
# the fifth row, sixth column), which leaves each centroid 1.0 um from the
# centre.  The
# inner six by six has dummies at its corners and at one mirrored pair on
# the top and bottom rows, all tied to the ring.  The row gap at the middle
# is wider so that p can leave the array on TopMetal1 through the open side
# of the dummies' TopMetal1 ring.
set array_map {
    D D D D D D D D
    D D 1 2 1 D D D
    D 1 2 1 2 1 2 D
    D 2 2 3 3 2 1 D
    D 1 2 3 3 1 2 D
    D 2 1 2 1 2 1 D
    D D D 1 2 1 D D
    D D D D D D D D
}
set unit_size   5.7
set unit_pitch  8.0
set middle_gap  3.4
set array_size  8

# bottom plate net of each kind, and its line offset under the unit
array set plate_net   {c1 vdd  c2 vss  c3 kick  dummy vss}
array set line_offset {vdd -2.0  kick 0.0  vss 2.0}
set line_width  1.0
set strap_width 2.0
set p_columns   {3 4}

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------
# Gates leave their row upwards and drains, sources and bulk taps downwards,
# so every channel between two rows has an upper half for the row above and
# a lower half for the row below.  Nets that reach more than one half, or the
# array, run on a Metal4 spine between the array and the rows.
set stub_width   0.2
set track_width  0.3
set track_pitch  0.8
set spine_width  0.4
set spine_pitch  1.2
set channel_edge 1.3
set spine_first  {kick vdd space p space vss space}
set ports        {vdd vss p bias_up bias_down y}

# ============================================================================
# Drawing
# ============================================================================
set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder draw.tcl]
set out_folder [file join [file dirname $script_folder] build layout]
file mkdir $out_folder

drc off
load asdm_osc
box 0 0 0 0

# ----------------------------------------------------------------------------
# Capacitor units
# ----------------------------------------------------------------------------
proc unit_kind {row column} {
    global array_map array_size
    set from_top [expr {$array_size - 1 - $row}]
    set symbol [lindex $array_map [expr {$from_top*$array_size + $column}]]
    return [dict get {1 c1 2 c2 3 c3 D dummy} $symbol]
}

proc unit_x {column} {
    global unit_pitch
    return [expr {($column + 0.5)*$unit_pitch}]
}

proc unit_y {row} {
    global unit_pitch middle_gap array_size
    set y [expr {($row + 0.5)*$unit_pitch}]
    if {$row >= $array_size/2} {
        set y [expr {$y + $middle_gap}]
    }
    return $y
}

set half_unit [expr {$unit_size/2.0 + 0.6}]
set unit_count 0
for {set row 0} {$row < $array_size} {incr row} {
    for {set column 0} {$column < $array_size} {incr column} {
        set kind [unit_kind $row $column]
        set x [unit_x $column]
        set y [unit_y $row]
        box [snap [expr {$x - $half_unit}]] [snap [expr {$y - $half_unit}]] \
            [snap [expr {$x - $half_unit}]] [snap [expr {$y - $half_unit}]]
        magic::gencell sg13g2::cap_cmim cap_${row}_${column} \
            w $unit_size l $unit_size nx 1 ny 1 doports 0
        set kinds($row,$column) $kind
        incr unit_count
    }
}
set array_right [expr {$array_size*$unit_pitch}]
set middle_y [expr {([unit_y [expr {$array_size/2 - 1}]] + [unit_y [expr {$array_size/2}]])/2.0}]

# ----------------------------------------------------------------------------
# Spine columns
# ----------------------------------------------------------------------------
# The spine order puts vdd and vss on either side of p, one empty column
# away, and kick beyond vdd.
set spine_x0 [expr {$array_right + 2.0}]
set spine_nets {}
proc spine_column {net} {
    global spine_nets spine_x0 spine_pitch
    set index [lsearch -exact $spine_nets $net]
    if {$index < 0 || $net eq "space"} {
        lappend spine_nets $net
        set index [expr {[llength $spine_nets] - 1}]
    }
    return [expr {$spine_x0 + $index*$spine_pitch}]
}
foreach net $spine_first {
    spine_column $net
}

# ----------------------------------------------------------------------------
# Bottom plates
# ----------------------------------------------------------------------------
# Each bottom plate drops through Via4 and Via3 onto a Metal3 line of its
# net under the row, and the lines run to the spine.
for {set row 0} {$row < $array_size} {incr row} {
    set y [unit_y $row]
    set row_nets {}
    for {set column 0} {$column < $array_size} {incr column} {
        set net $plate_net($kinds($row,$column))
        set x [unit_x $column]
        set ly [expr {$y + $line_offset($net)}]
        via 4 $x $ly
        via 3 $x $ly
        if {[lsearch -exact $row_nets $net] < 0} {
            lappend row_nets $net
        }
    }
    foreach net $row_nets {
        set ly [expr {$y + $line_offset($net)}]
        set x_end [spine_column $net]
        set half_line [expr {$line_width/2.0}]
        paint_rect metal3 [expr {[unit_x 0] - 0.5}] [expr {$ly - $half_line}] \
            [expr {$x_end + 0.2}] [expr {$ly + $half_line}]
        via 3 $x_end $ly
        lappend spine_extent($net) $ly
    }
}

# ----------------------------------------------------------------------------
# Top plates
# ----------------------------------------------------------------------------
# The p units of each row are strapped together, and the rows are joined by
# the two centre columns and the exit strap.  A full mesh adds about 5 fF at
# p for no gain.
set half_strap [expr {$strap_width/2.0}]
proc strap {x1 y1 x2 y2} {
    global half_strap
    paint_rect metal6 [expr {$x1 - $half_strap}] [expr {$y1 - $half_strap}] \
        [expr {$x2 + $half_strap}] [expr {$y2 + $half_strap}]
}

proc is_p {row column} {
    global kinds array_size
    if {$row < 0 || $column < 0 || $row >= $array_size || $column >= $array_size} {
        return 0
    }
    return [expr {$kinds($row,$column) ne "dummy"}]
}

for {set row 0} {$row < $array_size} {incr row} {
    for {set column 0} {$column < $array_size} {incr column} {
        if {![is_p $row $column]} {
            continue
        }
        if {[is_p $row [expr {$column + 1}]]} {
            strap [unit_x $column] [unit_y $row] [unit_x [expr {$column + 1}]] [unit_y $row]
        }
        if {[is_p [expr {$row + 1}] $column] && [lsearch -exact $p_columns $column] >= 0} {
            strap [unit_x $column] [unit_y $row] [unit_x $column] [unit_y [expr {$row + 1}]]
        }
    }
}

# p leaves through the middle gap to its spine column
set p_x [spine_column p]
strap [unit_x [lindex $p_columns 0]] $middle_y $p_x $middle_y
via 5 $p_x $middle_y
via 4 $p_x $middle_y
lappend spine_extent(p) $middle_y

# Dummy tops join their dummy neighbours into a ring, open at the p exit
# and tied to vss at a corner.
set last [expr {$array_size - 1}]
set half_array [expr {$array_size/2}]
for {set row 0} {$row < $array_size} {incr row} {
    for {set column 0} {$column < $array_size} {incr column} {
        if {$kinds($row,$column) ne "dummy"} {
            continue
        }
        if {$column < $last && $kinds($row,[expr {$column + 1}]) eq "dummy"} {
            strap [unit_x $column] [unit_y $row] [unit_x [expr {$column + 1}]] [unit_y $row]
        }
        set p_exit [expr {$column == $last && $row == $half_array - 1}]
        if {$row < $last && !$p_exit && $kinds([expr {$row + 1}],$column) eq "dummy"} {
            strap [unit_x $column] [unit_y $row] [unit_x $column] [unit_y [expr {$row + 1}]]
        }
    }
}
set vss_x [spine_column vss]
set tie_y [unit_y 0]
strap [unit_x $last] $tie_y $vss_x $tie_y
via 5 $vss_x $tie_y
via 4 $vss_x $tie_y
lappend spine_extent(vss) $tie_y

# ----------------------------------------------------------------------------
# Transistors
# ----------------------------------------------------------------------------
# Every unit is a kit generator cell with its own guard ring.  The rings of
# neighbours are 0.6 um apart, close enough for their wells to merge, and
# are bridged on Metal1.  The generator puts the ring too close to the gate
# on the side with no poly contact (pSD.i, pSD.j), so the ring is spaced
# out.  On narrow or short devices it puts the poly contact too close to
# the diffusion contacts (M1.b, M2.b, V1.b), so that contact is moved out.
set unit_list {}
foreach {name type width length fingers row left gate right side} $devices {
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set unit_name $name
        if {$fingers > 1} {
            set unit_name ${name}_$finger
        }
        lappend unit_list [list $unit_name $type [expr {double($width)/$fingers}] \
            $length $row $left $gate $right $side]
    }
}

set row_names {}
foreach {row bulk} $rows {
    lappend row_names $row
    set row_cursor($row) 0.0
    set row_height($row) 0.0
    set row_units($row) {}
    set row_bulk($row) $bulk
}
set row_count [llength $row_names]

# Magic refuses a second copy of a cell exactly over the first, so each row
# is generated at a height of its own before the rows are stacked.
foreach unit $unit_list {
    lassign $unit name type width length row left gate right side
    set x $row_cursor($row)
    set y [expr {-100.0 - 20.0*[lsearch -exact $row_names $row]}]
    box [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::sg13_lv_$type $name w $width l $length nf 1 \
        guard 1 topc 1 botc 0 set_y_to_guard $guard_space \
        gate_to_polycont $poly_contact_space doports 1
    set cell [instance list celldef $name]
    set fixed [cellname list property $cell FIXED_BBOX]
    lassign $fixed fx1 fy1 fx2 fy2
    set origin_x($name) [expr {$x - $fx1}]
    set origin_y($name) [expr {[snap $y] - $fy1}]
    set fixed_box($name) $fixed
    load $cell
    select top cell
    foreach terminal {D G S} {
        findlabel $terminal
        lassign [box values] lx ly
        set terminal_at($name,$terminal) [list $lx $ly]
    }
    load asdm_osc

    # A flipped unit is kept in the coordinates of an upright one whose
    # fixed box lies where the flipped one's does.
    set flipped($name) [expr {$side eq "down"}]
    if {$flipped($name)} {
        select cell $name
        set before [select bbox]
        upsidedown
        set after [select bbox]
        select clear
        set mirror [expr {[lindex $after 1] + [lindex $before 3]}]
        set origin_y($name) [expr {$mirror - $origin_y($name) - $fy1 - $fy2}]
        foreach terminal {D G S} {
            lassign $terminal_at($name,$terminal) lx ly
            set terminal_at($name,$terminal) [list $lx [expr {$fy1 + $fy2 - $ly}]]
        }
    }
    set row_cursor($row) [expr {$x + $fx2 - $fx1 + $device_gap}]
    set row_height($row) [expr {max($row_height($row), $fy2 - $fy1)}]
    lappend row_units($row) $name
    set unit_nets($name) [list $left $gate $right]
    set unit_width($name) $width
}

# ----------------------------------------------------------------------------
# Channel plan
# ----------------------------------------------------------------------------
# Channel k lies above row k.  Its upper half takes the diffusion nets and
# the tap of row k-1, its lower half the gates of row k.  Pins are kept in
# row coordinates until the rows are stacked.
proc add_pin {channel half net x where} {
    global pins half_nets
    lappend pins($channel,$half) [list $net $x $where]
    if {[lsearch -exact $half_nets($channel,$half) $net] < 0} {
        lappend half_nets($channel,$half) $net
    }
}

for {set channel 0} {$channel <= $row_count} {incr channel} {
    set half_nets($channel,upper) {}
    set half_nets($channel,lower) {}
    set pins($channel,upper) {}
    set pins($channel,lower) {}
}

# rows end 2 um short of the spine
set rows_right [expr {$spine_x0 - 2.0}]
for {set index 0} {$index < $row_count} {incr index} {
    set row [lindex $row_names $index]
    set shift [expr {$rows_right - ($row_cursor($row) - $device_gap)}]
    foreach name $row_units($row) {
        set origin_x($name) [expr {$origin_x($name) + $shift}]
        lassign $unit_nets($name) left gate right
        set gate_channel [list $index lower]
        set diffusion_channel [list [expr {$index + 1}] upper]
        if {$flipped($name)} {
            set gate_channel [list [expr {$index + 1}] upper]
            set diffusion_channel [list $index lower]
        }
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
# reach across that half's tracks, so it needs no spine column.
set joined_nets {}
foreach net [lsort [array names half_count]] {
    if {$half_count($net) != 2 || [lsearch -exact $ports $net] >= 0
            || [lsearch -exact $spine_first $net] >= 0} {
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

# a net on more than one half, a port or a net of the array takes a column
foreach net [lsort [array names half_count]] {
    if {$half_count($net) > 1 || [lsearch -exact $ports $net] >= 0} {
        spine_column $net
    }
}

# Each half that carries p gets a vss track on either side of it, as a
# shield against its neighbours.
for {set channel 0} {$channel <= $row_count} {incr channel} {
    foreach half {upper lower} {
        set nets [lsort $half_nets($channel,$half)]
        set tracks {}
        if {[lsearch -exact $nets p] >= 0} {
            lappend tracks shield p vss
            set nets [lsearch -all -inline -not -regexp $nets {^(p|vss)$}]
        }
        set tail {}
        foreach net $joined_nets {
            if {[lsearch -exact $nets $net] >= 0} {
                set nets [lsearch -all -inline -not -exact $nets $net]
                lappend tail $net
            }
        }
        if {[lsearch -exact $nets a2] >= 0} {
            set nets [lsearch -all -inline -not -exact $nets a2]
            set tail [concat a2 $tail]
        }
        if {[lsearch -exact $nets a1] >= 0} {
            set nets [concat a1 [lsearch -all -inline -not -exact $nets a1]]
        }
        set tracks_of($channel,$half) [concat $tracks $nets $tail]
    }
}

# ----------------------------------------------------------------------------
# Row stacking
# ----------------------------------------------------------------------------
set cursor_y -2.0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set cursor_y [expr {$cursor_y - $channel_edge}]
    foreach half {upper lower} {
        foreach track $tracks_of($channel,$half) {
            set track_y($channel,$half,$track) $cursor_y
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
# Rings and diffusion contacts
# ----------------------------------------------------------------------------
# A diffusion contact under 0.42 um wide has less Metal1 than M1.d allows,
# so its Metal1 is grown downwards, away from the poly contact.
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
        if {$unit_width($name) < 0.42} {
            set grow [expr {$flipped($name) ? -1 : 1}]
            foreach terminal {D S} {
                lassign $terminal_at($name,$terminal) tx ty
                set x [expr {$origin_x($name) + $tx}]
                set y [expr {$origin_y($name) + $ty}]
                paint_rect metal1 [expr {$x - 0.15}] [expr {$y - 0.31*$grow}] \
                    [expr {$x + 0.15}] [expr {$y + 0.1*$grow}]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Stubs, tracks and spine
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

            # Pins from either side of a joined net can land closer on its
            # track than Via2 and Metal2 may be spaced (V2.b, M2.b), so such
            # pins share one via and one merged pad.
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
        foreach track $tracks_of($channel,$half) {
            set net $track
            if {$track eq "shield"} {
                set net vss
                set x_list $xs(p)
            } elseif {$track eq "vss" && [info exists xs(p)]
                    && [lsearch -exact $half_nets($channel,$half) p] >= 0} {
                set x_list [concat $xs(p) [expr {[info exists xs(vss)] ? $xs(vss) : {}}]]
            } else {
                set x_list $xs($net)
            }
            set yt $track_y($channel,$half,$track)
            if {[lsearch -exact $spine_nets $net] >= 0} {
                set column [spine_column $net]
                lappend x_list $column
                via 3 $column $yt
                lappend spine_extent($net) $yt
            }
            set x_list [lsort -real $x_list]
            paint_rect metal3 [expr {[lindex $x_list 0] - 0.2}] [expr {$yt - $half_track}] \
                [expr {[lindex $x_list end] + 0.2}] [expr {$yt + $half_track}]
            if {![info exists label_at($net)]} {
                set label_at($net) [list metal3 [lindex $x_list 0] $yt]
            }
        }
        array unset xs
    }
}

set half_spine [expr {$spine_width/2.0}]
foreach net [lsearch -all -inline -not -exact $spine_nets space] {
    set column [spine_column $net]
    set extent [lsort -real $spine_extent($net)]
    paint_rect metal4 [expr {$column - $half_spine}] [expr {[lindex $extent 0] - 0.2}] \
        [expr {$column + $half_spine}] [expr {[lindex $extent end] + 0.2}]
    set label_at($net) [list metal4 $column [lindex $extent 0]]
}

# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------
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
# Output
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
puts "asdm_osc: [llength $unit_list] transistors, $unit_count capacitor units,\
 [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x\
 [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
cd $out_folder
gds write asdm_osc.gds
quit -noprompt
