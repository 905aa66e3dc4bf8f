# ============================================================================
# asdm_bias.tcl  Magic script of the drawn bias block
# ============================================================================

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# One line per schematic device, bottom to top within its column.  Every
# unit lies flat, with its channel length along x, its left diffusion on
# the west end and its right diffusion on the east end.  Left and right
# are the diffusion nets as drawn (drain and source are interchangeable in
# LVS), so the series stacks alternate them and each inner node stays on
# one side.  A device of more than one finger is drawn as that many
# parallel units of w/fingers.  The gate leaves on the side named.  A
# cap_cmim (type cap, w its side) lies west-aligned in its column, with its
# top plate net as left and its bottom plate net as right, both taken to
# the west channel, or with side x, the bottom plate to the east channel.
# The down loop and the up diodes sit at the top of the loads column, the
# east column, with bias_down and bias_up on its east side only, so that
# each stays on one short track under the north-east pins.  The start-up
# pulse is held by CST against the parasitic capacitance of start, so
# every device on start sits beside CST on one short track.
#   name    type  w     l     fingers  column  left        gate        right       bulk        gate side
set devices {}

# iref mirror and its copies
# Six long units in series on both sides, the diode with four fingers,
# keep the copy flat from 27 C to 70 C at ff_hot.
append devices {
    XMRA    nmos  1.2   30    4        stacks  iref        iref        mr_1        vss         w
    XMRB    nmos  1.2   30    4        stacks  mr_2        iref        mr_1        vss         w
    XMRC    nmos  1.2   30    4        stacks  mr_2        iref        mr_3        vss         w
    XMRD    nmos  1.2   30    4        stacks  mr_4        iref        mr_3        vss         w
    XMRE    nmos  1.2   30    4        stacks  mr_4        iref        mr_5        vss         w
    XMRF    nmos  1.2   30    4        stacks  vss         iref        mr_5        vss         w
    XMCA    nmos  0.3   30    1        stacks  pref        iref        mc_1        vss         w
    XMCB    nmos  0.3   30    1        stacks  mc_2        iref        mc_1        vss         w
    XMCC    nmos  0.3   30    1        stacks  mc_2        iref        mc_3        vss         w
    XMCD    nmos  0.3   30    1        stacks  mc_4        iref        mc_3        vss         w
    XMCE    nmos  0.3   30    1        stacks  mc_4        iref        mc_5        vss         w
    XMCF    nmos  0.3   30    1        stacks  vss         iref        mc_5        vss         w
    XMZA    nmos  0.3   30    1        stacks  start       iref        mz_1        vss         w
    XMZB    nmos  0.3   30    1        stacks  mz_2        iref        mz_1        vss         w
    XMZC    nmos  0.3   30    1        stacks  mz_2        iref        mz_3        vss         w
    XMZD    nmos  0.3   30    1        stacks  vss         iref        mz_3        vss         w
}

# start-up pulse
append devices {
    XMZRA   nmos  0.3   1     1        stacks  vdd         start       mzr_1       vss         w
    XMZRB   nmos  0.3   1     1        stacks  iref        start       mzr_1       vss         w
    XMZNB   nmos  0.15  0.13  1        stacks  vss         start       mzn_1       vss         w
    XMZNA   nmos  0.15  0.13  1        stacks  start_b     start       mzn_1       vss         w
    XMZP    pmos  0.15  1     1        stacks  start_b     start       vdd         vdd         w
    XCST    cap   8     -     1        stacks  vdd         -           start       -           -
}

# nim mirror and its copies
append devices {
    XMNA    nmos  0.3   30    1        stacks  nim         nim         mn_1        vss         w
    XMNB    nmos  0.3   30    1        stacks  mn_2        nim         mn_1        vss         w
    XMNC    nmos  0.3   30    1        stacks  mn_2        nim         mn_3        vss         w
    XMND    nmos  0.3   30    1        stacks  mn_4        nim         mn_3        vss         w
    XMNE    nmos  0.3   30    1        stacks  mn_4        nim         mn_5        vss         w
    XMNF    nmos  0.3   30    1        stacks  vss         nim         mn_5        vss         w
    XMXA    nmos  0.3   30    1        stacks  bias_tail   nim         mx_1        vss         w
    XMXB    nmos  0.3   30    1        stacks  mx_2        nim         mx_1        vss         w
    XMXC    nmos  0.3   30    1        stacks  mx_2        nim         mx_3        vss         w
    XMXD    nmos  0.3   30    1        stacks  mx_4        nim         mx_3        vss         w
    XMXE    nmos  0.3   30    1        stacks  mx_4        nim         mx_5        vss         w
    XMXF    nmos  0.3   30    1        stacks  vss         nim         mx_5        vss         w
    XMQA    nmos  0.3   30    1        stacks  pbal        nim         mq_1        vss         w
    XMQB    nmos  0.3   30    1        stacks  mq_2        nim         mq_1        vss         w
    XMQC    nmos  0.3   30    1        stacks  mq_2        nim         mq_3        vss         w
    XMQD    nmos  0.3   30    1        stacks  mq_4        nim         mq_3        vss         w
    XMQE    nmos  0.3   30    1        stacks  mq_4        nim         mq_5        vss         w
    XMQF    nmos  0.3   30    1        stacks  vss         nim         mq_5        vss         w
}

# fold mirror
# Three 0.3u/60u in series, since six 0.3u/30u stopped the start-up
# transient on a timestep too small at fold.
append devices {
    XMFA    nmos  0.3   60    1        loads   fold        fold        mf_1        vss         w
    XMFB    nmos  0.3   60    1        loads   mf_2        fold        mf_1        vss         w
    XMFC    nmos  0.3   60    1        loads   mf_2        fold        vss         vss         w
    XMMA    nmos  0.3   60    1        loads   mm_1        fold        bias_up     vss         w
    XMMB    nmos  0.3   60    1        loads   mm_1        fold        mm_2        vss         w
    XMMC    nmos  0.3   60    1        loads   vss         fold        mm_2        vss         w
}

# decoupling
append devices {
    XCT     cap   4     -     1        loads   vdd         -           bias_tail   -           -
    XCU     cap   4     -     1        loads   vdd         -           bias_up     -           x
    XCH1    cap   8     -     1        loads   vdd         -           half_vdd    -           -
    XCH2    cap   8     -     1        loads   half_vdd    -           vss         -           -
}

# up diodes and their kick
append devices {
    XMU0A   pmos  2.5   10    1        loads   umid        bias_up     vdd         vdd         e
    XMU0B   pmos  2.5   10    1        loads   umid        bias_up     bias_up     vdd         e
    XMU1A   pmos  2.5   10    1        loads   umid        bias_up     vdd         vdd         e
    XMU1B   pmos  2.5   10    1        loads   umid        bias_up     bias_up     vdd         e
    XMK3    pmos  2     1     1        loads   vss         start_b     bias_up     bias_up     w
}

# down amplifier
# The load runs at the current density of the down diode, so amp_mirror
# stays near bias_down at every corner.  Each input is split into 2.7u
# straight and 1.3u crossed, which leaves the pair 0.35 of the gm of a
# plain pair at the same current.
append devices {
    XMATA   pmos  2.5   10    1        loads   vdd         bias_tail   mat_1       vdd         w
    XMATB   pmos  2.5   10    1        loads   amp_tail    bias_tail   mat_1       vdd         w
    XMA1    pmos  2.7   1     1        loads   amp_tail    xdown       amp_mirror  amp_tail    w
    XMA2X   pmos  1.3   1     1        loads   amp_tail    half_vdd    amp_mirror  amp_tail    w
    XMA1X   pmos  1.3   1     1        loads   amp_tail    xdown       bias_down   amp_tail    w
    XMA2    pmos  2.7   1     1        loads   amp_tail    half_vdd    bias_down   amp_tail    w
    XMALA   nmos  0.15  30    1        loads   mal_1       amp_mirror  amp_mirror  vss         e
    XMALB   nmos  0.15  30    1        loads   mal_1       amp_mirror  mal_2       vss         e
    XMALC   nmos  0.15  30    1        loads   vss         amp_mirror  mal_2       vss         e
    XMAOA   nmos  0.15  30    1        loads   mao_1       amp_mirror  bias_down   vss         e
    XMAOB   nmos  0.15  30    1        loads   mao_1       amp_mirror  mao_2       vss         e
    XMAOC   nmos  0.15  30    1        loads   vss         amp_mirror  mao_2       vss         e
}

# down diode and compensation
# The diode keeps the 0.3u/40u of the down units it feeds.
append devices {
    XMD     nmos  0.3   40    1        loads   xdown       bias_down   vss         vss         e
    XMDK    pmos  2     1     1        loads   xdown       start_b     bias_down   xdown       w
    XCDC    cap   16    -     1        loads   xdown       -           bias_down   -           x
}

# tail, up and half-supply diodes, kicks
append devices {
    XMT     pmos  5     20    1        mirrors bias_tail   bias_tail   vdd         vdd         w
    XMH1A   pmos  0.15  16    1        mirrors vdd         half_vdd    mh_1        vdd         w
    XMH1B   pmos  0.15  16    1        mirrors half_vdd    half_vdd    mh_1        vdd         w
    XMKN0   pmos  0.15  10    1        mirrors nim         start_b     vdd         vdd         e
    XMKN1   pmos  0.15  10    1        mirrors fold        start_b     vdd         vdd         e
    XMH2A   pmos  0.15  16    1        mirrors half_vdd    vss         mh_2        half_vdd    w
    XMH2B   pmos  0.15  16    1        mirrors vss         vss         mh_2        half_vdd    w
    XMK0    pmos  2     1     1        mirrors pref        start_b     vss         pref        e
    XMK1    pmos  2     1     1        mirrors pbal        start_b     vss         pbal        e
    XMK2    pmos  2     1     1        mirrors bias_tail   start_b     vss         bias_tail   e
}

# code inverters and steering switches
# A FREQ leg is steered to nim or to vss, so its open switch to nim is
# reverse biased, and a BAL leg to xdown or to fold.
append devices {
    XMI3N   nmos  0.15  2     1        logic   vss         freq0       freq0_b     vss         e
    XMI3P   pmos  0.3   1     1        logic   vdd         freq0       freq0_b     vdd         e
    XMSN0   pmos  0.5   0.5   1        logic   nim         freq0_b     fleg0       vdd         e
    XMSV0   pmos  0.5   0.5   1        logic   vss         freq0       fleg0       vdd         e
    XMI2N   nmos  0.15  2     1        logic   vss         freq1       freq1_b     vss         e
    XMI2P   pmos  0.3   1     1        logic   vdd         freq1       freq1_b     vdd         e
    XMSN1   pmos  0.5   0.5   1        logic   nim         freq1_b     fleg1       vdd         e
    XMSV1   pmos  0.5   0.5   1        logic   vss         freq1       fleg1       vdd         e
    XMI1N   nmos  0.15  2     1        logic   vss         freq2       freq2_b     vss         e
    XMI1P   pmos  0.3   1     1        logic   vdd         freq2       freq2_b     vdd         e
    XMSN2   pmos  0.5   0.5   1        logic   nim         freq2_b     fleg2       vdd         e
    XMSV2   pmos  0.5   0.5   1        logic   vss         freq2       fleg2       vdd         e
    XMI0N   nmos  0.15  2     1        logic   vss         freq3       freq3_b     vss         e
    XMI0P   pmos  0.3   1     1        logic   vdd         freq3       freq3_b     vdd         e
    XMSN3   pmos  0.5   0.5   1        logic   nim         freq3_b     fleg3       vdd         e
    XMSV3   pmos  0.5   0.5   1        logic   vss         freq3       fleg3       vdd         e
    XMI8N   nmos  0.15  2     1        logic   vss         bal0        bal0_b      vss         e
    XMI8P   pmos  0.3   1     1        logic   vdd         bal0        bal0_b      vdd         e
    XMSD0   pmos  0.3   1     1        logic   xdown       bal0_b      bleg0       vdd         e
    XMSU0   pmos  0.3   1     1        logic   fold        bal0        bleg0       vdd         e
    XMI7N   nmos  0.15  2     1        logic   vss         bal1        bal1_b      vss         e
    XMI7P   pmos  0.3   1     1        logic   vdd         bal1        bal1_b      vdd         e
    XMSD1   pmos  0.3   1     1        logic   xdown       bal1_b      bleg1       vdd         e
    XMSU1   pmos  0.3   1     1        logic   fold        bal1        bleg1       vdd         e
    XMI6N   nmos  0.15  2     1        logic   vss         bal2        bal2_b      vss         e
    XMI6P   pmos  0.3   1     1        logic   vdd         bal2        bal2_b      vdd         e
    XMSD2   pmos  0.3   1     1        logic   xdown       bal2_b      bleg2       vdd         e
    XMSU2   pmos  0.3   1     1        logic   fold        bal2        bleg2       vdd         e
    XMI5N   nmos  0.15  2     1        logic   vss         bal3        bal3_b      vss         e
    XMI5P   pmos  0.3   1     1        logic   vdd         bal3        bal3_b      vdd         e
    XMSD3   pmos  0.3   1     1        logic   xdown       bal3_b      bleg3       vdd         e
    XMSU3   pmos  0.3   1     1        logic   fold        bal3        bleg3       vdd         e
    XMI4N   nmos  0.15  2     1        logic   vss         bal4        bal4_b      vss         e
    XMI4P   pmos  0.3   1     1        logic   vdd         bal4        bal4_b      vdd         e
    XMSD4   pmos  0.3   1     1        logic   xdown       bal4_b      bleg4       vdd         e
    XMSU4   pmos  0.3   1     1        logic   fold        bal4        bleg4       vdd         e
}

# ----------------------------------------------------------------------------
# Matched arrays
# ----------------------------------------------------------------------------
# Each leg is a count of equal PMOS units on one gate, source and bulk on
# vdd, drain on the leg's net.  The gates leave on the vdd side, away from
# the drains.  The units of an array fill its columns in
# common-centroid order and a dummy closes each column at either end.
#   array  columns         w     l    gate  legs (name count drain)
set arrays {
    freq   {freq}          0.15  24   pref  {XMP 32 pref  XMPF 27 nim  XMPF0 1 fleg0
                                             XMPF1 2 fleg1  XMPF2 4 fleg2  XMPF3 8 fleg3}
    bal    {bal_a bal_b}   0.15  16   pbal  {XMB 37 pbal  XMBU 30 fold  XMBD 29 xdown
                                             XMB0 1 bleg0  XMB1 2 bleg1  XMB2 4 bleg2
                                             XMB3 8 bleg3  XMB4 16 bleg4}
}

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# Columns from west to east, each with a channel of vertical Metal3 tracks
# on either side.  The loads column with the down loop is the east column,
# under the oscillator core's bias columns in the macro, and the BAL array
# sits next to it, which keeps xdown short.
set columns {stacks mirrors freq logic bal_b bal_a loads}

# Net classes for the order of tracks.  Logic lines keep a vss track
# between them and the bias lines in every half channel and in the band.
set sensitive_nets {bias_up bias_tail bias_down pref pbal nim}
set logic_nets {
    start start_b freq0 freq1 freq2 freq3 freq0_b freq1_b freq2_b freq3_b
    bal0 bal1 bal2 bal3 bal4 bal0_b bal1_b bal2_b bal3_b bal4_b
}

# The nodes of the down loop and the fold line get an empty slot or row on
# either side, since their wiring capacitance slows the BAL step and lowers
# the loop's damping.
set spaced_nets {xdown bias_down amp_mirror fold}

#   port       edge
set ports {
    vdd        rail
    vss        rail
    iref       south
    freq3      south
    freq2      south
    freq1      south
    freq0      south
    bal4       south
    bal3       south
    bal2       south
    bal1       south
    bal0       south
    bias_tail  west
    bias_up    north
    bias_down  north
}

set bridged_gap    0.6
set separate_gap   2.6
set capacitor_gap  3.0
set channel_margin 1.2
set half_gap       0.8
set track_pitch    0.8
set track_width    0.3
set stub_width     0.2
set row_pitch      1.2
set row_width      0.3
set rail_height    2.0
set guard_space        0.45
# A wider poly contact gap keeps the gate stub clear of the diffusion pads
# on Metal2 (M2.b).
set poly_contact_space 0.5

# ============================================================================
# Drawing
# ============================================================================
set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder draw.tcl]
set out_folder [file join [file dirname $script_folder] build layout]
file mkdir $out_folder

drc off
load asdm_bias
box 0 0 0 0

# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------
# Sites are mirrored in pairs about the array's centre.  Legs with an odd
# count leave one unit each, and these singles share the innermost pairs,
# the LSB with a dummy when the count is odd.  The other pairs are dealt
# out nearest first, each to the leg furthest behind its share, so every
# leg spreads from the centre to the ends.
proc centroid_order {column_count legs} {
    set total 0
    foreach {name count drain} $legs {
        incr total $count
    }
    set rows [expr {($total + $column_count - 1)/$column_count}]
    set spare [expr {$rows*$column_count - $total}]

    # pairs by distance from the centre, a column counted as ten rows
    set pairs {}
    set centre {}
    for {set column 0} {$column < $column_count} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set mirror_column [expr {$column_count - 1 - $column}]
            set mirror_row [expr {$rows - 1 - $row}]
            set index [expr {$column*$rows + $row}]
            set mirror_index [expr {$mirror_column*$rows + $mirror_row}]
            if {$index == $mirror_index} {
                set centre [list $column $row]
            } elseif {$index < $mirror_index} {
                set dx [expr {10.0*($column - ($column_count - 1)/2.0)}]
                set dy [expr {$row - ($rows - 1)/2.0}]
                lappend pairs [list [expr {hypot($dx, $dy)}] $column $row \
                    $mirror_column $mirror_row]
            }
        }
    }
    set pairs [lsort -real -index 0 $pairs]

    # singles: the LSB and the dummies first, then the larger legs
    set singles {}
    foreach {name count drain} $legs {
        if {$count % 2} {
            lappend singles [list [expr {$count == 1 ? 0 : 1}] $name]
        }
    }
    for {set index 0} {$index < $spare} {incr index} {
        lappend singles [list 0 dummy]
    }
    set singles [lmap single [lsort -integer -index 0 $singles] {lindex $single 1}]
    if {[llength $centre] > 0} {
        lassign $centre column row
        set site($column,$row) [lindex $singles end]
        set singles [lrange $singles 0 end-1]
    }

    foreach {name count drain} $legs {
        set need($name) [expr {$count/2}]
        set given($name) 0
    }
    set pair_total [llength $pairs]
    set single_pairs [expr {[llength $singles]/2}]
    set index 0
    foreach pair $pairs {
        lassign $pair distance column row mirror_column mirror_row
        if {$index < $single_pairs} {
            set site($column,$row) [lindex $singles [expr {2*$index}]]
            set site($mirror_column,$mirror_row) [lindex $singles [expr {2*$index + 1}]]
            incr index
            continue
        }
        set dealt [expr {$index - $single_pairs + 1}]
        set best ""
        set best_lag -1e9
        foreach {name count drain} $legs {
            if {$given($name) >= $need($name)} {
                continue
            }
            set lag [expr {double($need($name))*$dealt/($pair_total - $single_pairs) \
                - $given($name)}]
            if {$lag > $best_lag} {
                set best $name
                set best_lag $lag
            }
        }
        set site($column,$row) $best
        set site($mirror_column,$mirror_row) $best
        incr given($best)
        incr index
    }

    set order {}
    for {set column 0} {$column < $column_count} {incr column} {
        set list {}
        for {set row 0} {$row < $rows} {incr row} {
            lappend list $site($column,$row)
        }
        lappend order $list
    }
    return $order
}

# ----------------------------------------------------------------------------
# Unit list
# ----------------------------------------------------------------------------
# unit: name type w l column left gate right bulk gate side
set units {}
foreach {name type width length fingers column left gate right bulk side} $devices {
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set unit_name $name
        if {$fingers > 1} {
            set unit_name ${name}_$finger
        }
        lappend units [list $unit_name $type [expr {double($width)/$fingers}] $length \
            $column $left $gate $right $bulk $side]
    }
}

foreach {array array_columns width length gate legs} $arrays {
    foreach {name count drain} $legs {
        set leg_drain($name) $drain
        set leg_count($name) 0
    }
    set order [centroid_order [llength $array_columns] $legs]
    set dummy_count 0
    foreach column $array_columns list $order {
        set list [concat dummy $list dummy]
        foreach leg $list {
            if {$leg eq "dummy"} {
                lappend units [list D[string toupper $array][incr dummy_count] pmos \
                    $width $length $column vdd vdd vdd vdd e]
            } else {
                set unit_name ${leg}_$leg_count($leg)
                incr leg_count($leg)
                lappend units [list $unit_name pmos $width $length $column \
                    $leg_drain($leg) $gate vdd vdd e]
            }
        }
    }
    foreach {name count drain} $legs {
        if {$leg_count($name) != $count} {
            error "array $array: leg $name has $leg_count($name) units, not $count"
        }
    }
}

# ----------------------------------------------------------------------------
# Unit shapes
# ----------------------------------------------------------------------------
# Each geometry is generated once far away to read its fixed box and its
# terminals, then deleted.
proc generate {type width length name} {
    global guard_space poly_contact_space
    magic::gencell sg13g2::sg13_lv_$type $name w $width l $length nf 1 \
        guard 1 topc 1 botc 0 set_y_to_guard $guard_space \
        gate_to_polycont $poly_contact_space doports 1
}

set probe_count 0
foreach unit $units {
    lassign $unit name type width length
    set key $type,$width,$length
    if {[info exists shape($key)]} {
        continue
    }
    if {$type eq "cap"} {
        set half [expr {$width/2.0 + 0.6}]
        set shape($key) [list [list -$half -$half $half $half] {}]
        continue
    }
    set probe probe[incr probe_count]
    box -2000 -2000 -2000 -2000
    generate $type $width $length $probe
    set cell [instance list celldef $probe]
    set fixed [cellname list property $cell FIXED_BBOX]
    load $cell
    select top cell
    set terminals {}
    foreach terminal {D G S} {
        findlabel $terminal
        lassign [box values] lx ly
        lappend terminals $lx $ly
    }
    load asdm_bias
    select cell $probe
    delete
    select clear
    set shape($key) [list $fixed $terminals]
}

# ----------------------------------------------------------------------------
# Column stacking
# ----------------------------------------------------------------------------
# Units of one type and bulk follow each other at the bridged gap, where
# their rings are joined on Metal1 and their wells merge.  A change of
# type or bulk takes the separate gap, wide enough for NW.b1.
set rails_bottom 0.0
foreach column $columns {
    set column_units($column) {}
    set column_width($column) 0.0
}
foreach unit $units {
    lassign $unit name type width length column
    lappend column_units($column) $unit
    lassign [lindex $shape($type,$width,$length) 0] fx1 fy1 fx2 fy2
    set column_width($column) [expr {max($column_width($column), $fx2 - $fx1)}]
}

foreach column $columns {
    set cursor 0.0
    set previous {}
    foreach unit $column_units($column) {
        lassign $unit name type width length column left gate right bulk side
        lassign [lindex $shape($type,$width,$length) 0] fx1 fy1 fx2 fy2
        set bridged 0
        if {$previous ne ""} {
            lassign $previous previous_type previous_bulk
            if {$previous_type eq "cap" || $type eq "cap"} {
                set cursor [expr {$cursor + $capacitor_gap}]
            } elseif {$previous_type eq $type && $previous_bulk eq $bulk} {
                set bridged 1
                set cursor [expr {$cursor + $bridged_gap}]
            } else {
                set cursor [expr {$cursor + $separate_gap}]
            }
        }
        set unit_y($name) [expr {$cursor - $fy1}]
        set unit_bridged($name) $bridged
        set cursor [expr {$cursor + $fy2 - $fy1}]
        set previous [list $type $bulk]
    }
    set column_top($column) $cursor
}

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------
# Channel k lies west of column k.  Its west half takes the right pins,
# the east gates and the bulk taps of column k-1, its east half the left
# pins and west gates of column k.  Pins hold their x relative to the
# column centre until the columns are placed.
set column_count [llength $columns]
for {set channel 0} {$channel <= $column_count} {incr channel} {
    foreach half {w e} {
        set pins($channel,$half) {}
    }
}
proc add_pin {channel half net column dx y kind} {
    global pins
    lappend pins($channel,$half) [list $net $column $dx $y $kind]
}

foreach column $columns {
    set index [lsearch -exact $columns $column]
    foreach unit $column_units($column) {
        lassign $unit name type width length column left gate right bulk side
        lassign $shape($type,$width,$length) fixed terminals
        lassign $fixed fx1 fy1 fx2 fy2
        lassign $terminals dx dy gx gy sx sy
        set y $unit_y($name)
        if {$type eq "cap"} {
            set quarter [expr {max(0.9, $width/4.0)}]
            add_pin $index e $left $column $fx2 [expr {$y + $quarter}] cap_top
            if {$side eq "x"} {
                add_pin [expr {$index + 1}] w $right $column $fx2 [expr {$y - $quarter}] \
                    cap_bottom_east
            } else {
                add_pin $index e $right $column $fx2 [expr {$y - $quarter}] cap_bottom
            }
            continue
        }
        add_pin $index e $left $column $dx [expr {$y + $dy}] pin
        add_pin [expr {$index + 1}] w $right $column $sx [expr {$y + $sy}] pin
        if {$side eq "w"} {
            add_pin $index e $gate $column $gx [expr {$y + $gy}] gate
        } else {
            add_pin [expr {$index + 1}] w $gate $column $gx [expr {$y + $gy}] gate
        }
        # One tap for each run of joined rings, on the bottom edge of its
        # ring.  A well on a signal net is tapped on the side of that net.
        if {!$unit_bridged($name)} {
            if {$bulk ne "vdd" && $bulk ne "vss" && $bulk eq $left} {
                add_pin $index e $bulk $column [expr {$fx1 + 0.6}] [expr {$y + $fy1}] tap
            } else {
                add_pin [expr {$index + 1}] w $bulk $column [expr {$fx2 - 0.6}] \
                    [expr {$y + $fy1}] tap
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Track plan
# ----------------------------------------------------------------------------
proc net_class {net} {
    global sensitive_nets logic_nets
    if {$net eq "vss"} {
        return shield
    } elseif {[lsearch -exact $sensitive_nets $net] >= 0} {
        return sensitive
    } elseif {[lsearch -exact $logic_nets $net] >= 0} {
        return logic
    }
    return neutral
}

# halves of every net
set half_keys {}
for {set channel 0} {$channel <= $column_count} {incr channel} {
    foreach half {w e} {
        set key $channel,$half
        lappend half_keys $key
        set half_nets($key) {}
        foreach pin $pins($key) {
            set net [lindex $pin 0]
            if {[lsearch -exact $half_nets($key) $net] < 0} {
                lappend half_nets($key) $net
                lappend net_halves($net) $key
            }
        }
    }
}

# a vss shield in every half that holds logic beside other nets
foreach key $half_keys {
    set classes {}
    foreach net $half_nets($key) {
        lappend classes [net_class $net]
    }
    if {[lsearch -exact $classes logic] >= 0 && [lsearch -exact $half_nets($key) vss] < 0
            && ([lsearch -exact $classes sensitive] >= 0 || [lsearch -exact $classes neutral] >= 0)} {
        lappend half_nets($key) vss
        lappend net_halves(vss) $key
    }
    if {[lsearch -exact $classes logic] >= 0} {
        set has_logic($key) 1
    }
}

# Nets in more than one half meet on a Metal4 row of the band under the
# rails.  Port nets leave from the track of their first half.
foreach {net edge} $ports {
    set port_edge($net) $edge
    if {![info exists net_halves($net)]} {
        error "port $net has no pin"
    }
}
set band_nets {}
foreach net [lsort [array names net_halves]] {
    if {$net ne "vdd" && $net ne "vss" && [llength $net_halves($net)] > 1} {
        lappend band_nets $net
    }
}

# Band rows from the top: bias lines, other nets, the vss shield, logic.
set band_order {}
foreach class {sensitive neutral} {
    foreach net $band_nets {
        if {[net_class $net] ne $class} {
            continue
        }
        if {[lsearch -exact $spaced_nets $net] >= 0} {
            if {[lindex $band_order end] ne "space"} {
                lappend band_order space
            }
            lappend band_order $net space
        } else {
            lappend band_order $net
        }
    }
}
lappend band_order vss
foreach net $band_nets {
    if {[net_class $net] eq "logic"} {
        lappend band_order $net
    }
}
set pin_zone 1.0
set band_bottom [expr {$pin_zone + 1.0}]
set row_count [llength $band_order]
for {set index 0} {$index < $row_count} {incr index} {
    set net [lindex $band_order end-$index]
    set row_y($net) [expr {$band_bottom + $index*$row_pitch}]
}
set band_top [expr {$band_bottom + ($row_count - 1)*$row_pitch}]
set vss_rail_y [expr {$band_top + 1.5 + $rail_height/2.0}]
set vdd_rail_y [expr {$vss_rail_y + $rail_height + 1.0}]
set columns_bottom [expr {$vdd_rail_y + $rail_height/2.0 + 2.0}]

set tallest 0.0
foreach column $columns {
    set tallest [expr {max($tallest, $column_top($column))}]
}
set top_y [snap [expr {$columns_bottom + $tallest + 3.0}]]
set west_pin_y [expr {$top_y - 0.8}]
set north_pin_y [expr {$top_y - 0.6}]

# track extents, absolute in y
foreach key $half_keys {
    foreach net $half_nets($key) {
        set low($key,$net) 1e9
        set high($key,$net) -1e9
    }
    foreach pin $pins($key) {
        lassign $pin net column dx y kind
        set y [expr {$y + $columns_bottom}]
        set low($key,$net) [expr {min($low($key,$net), $y)}]
        set high($key,$net) [expr {max($high($key,$net), $y)}]
    }
    foreach net $half_nets($key) {
        if {$net eq "vss" && [info exists has_logic($key)]} {
            foreach other $half_nets($key) {
                if {$other ne "vss"} {
                    set high($key,vss) [expr {max($high($key,vss), $high($key,$other))}]
                }
            }
        }
        set long($key,$net) 0
        if {$net eq "vdd"} {
            set low($key,$net) $vdd_rail_y
            set long($key,$net) 1
        } elseif {$net eq "vss"} {
            set low($key,$net) $vss_rail_y
            set long($key,$net) 1
        } elseif {[info exists row_y($net)]} {
            set low($key,$net) $row_y($net)
            set long($key,$net) 1
        }
    }
}

# the band's vss row hangs from the first vss track
set first_vss [lindex $net_halves(vss) 0]
set low($first_vss,vss) $row_y(vss)

foreach {net edge} $ports {
    set key [lindex $net_halves($net) 0]
    set port_key($net) $key
    set long($key,$net) 1
    switch $edge {
        south { set low($key,$net) [expr {$pin_zone/2.0}] }
        north { set high($key,$net) $north_pin_y }
        west  { set high($key,$net) $west_pin_y }
    }
}

# Slots from the column edge inwards: logic, shield, other nets, bias
# lines, so that the two halves of a channel meet at their bias lines.
# Short inner nets share a slot where their spans do not meet.
foreach key $half_keys {
    set half [lindex [split $key ,] 1]
    set order {}
    foreach class {logic shield neutral sensitive} {
        set group {}
        foreach net [lsort $half_nets($key)] {
            if {[net_class $net] eq $class} {
                lappend group $net
            }
        }
        if {$class eq "sensitive"} {
            # bias_up and bias_down a slot apart for their north pins
            set group [lsort -command {apply {{a b} {
                set place {bias_up 0 bias_tail 1 pref 2 pbal 3 nim 4 bias_down 5}
                expr {[dict get $place $a] - [dict get $place $b]}
            }}} $group]
        }
        set class_slots {}
        foreach net $group {
            set placed -1
            if {!$long($key,$net)} {
                for {set slot 0} {$slot < [llength $class_slots]} {incr slot} {
                    set fits 1
                    foreach other [lindex $class_slots $slot] {
                        if {$long($key,$other) || \
                                $low($key,$net) < $high($key,$other) + 1.0 && \
                                $low($key,$other) < $high($key,$net) + 1.0} {
                            set fits 0
                        }
                    }
                    if {$fits} {
                        set placed $slot
                        break
                    }
                }
            }
            if {$placed < 0} {
                lappend class_slots [list $net]
            } else {
                lset class_slots $placed [concat [lindex $class_slots $placed] $net]
            }
        }
        set order [concat $order $class_slots]
    }
    set spread {}
    foreach slot $order {
        set spaced 0
        foreach net $slot {
            if {[lsearch -exact $spaced_nets $net] >= 0} {
                set spaced 1
            }
        }
        if {$spaced} {
            if {[llength $spread] > 0 && [llength [lindex $spread end]] > 0} {
                lappend spread {}
            }
            lappend spread $slot {}
        } else {
            lappend spread $slot
        }
    }
    set order $spread
    # the west half counts its slots from the west, so it runs reversed
    if {$half eq "e"} {
        set order [lreverse $order]
    }
    set slots($key) $order
    set slot_count($key) [llength $order]
}

# ----------------------------------------------------------------------------
# Column placement
# ----------------------------------------------------------------------------
set cursor 0.0
for {set channel 0} {$channel <= $column_count} {incr channel} {
    set cursor [expr {$cursor + $channel_margin}]
    set west_count $slot_count($channel,w)
    set east_count $slot_count($channel,e)
    set slot_x0($channel,w) $cursor
    set cursor [expr {$cursor + $west_count*$track_pitch}]
    if {$west_count > 0 && $east_count > 0} {
        set cursor [expr {$cursor + $half_gap}]
    }
    set slot_x0($channel,e) $cursor
    set cursor [expr {$cursor + $east_count*$track_pitch + $channel_margin}]
    if {$channel < $column_count} {
        set column [lindex $columns $channel]
        set column_x($column) [snap [expr {$cursor + $column_width($column)/2.0}]]
        set cursor [expr {$cursor + $column_width($column)}]
    }
}
set east_edge [snap [expr {$cursor - $channel_margin + 1.0}]]

foreach key $half_keys {
    set index 0
    foreach slot $slots($key) {
        set x [snap [expr {$slot_x0($key) + ($index + 0.5)*$track_pitch}]]
        foreach net $slot {
            set track_x($key,$net) $x
        }
        incr index
    }
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------
set transistor_count 0
set capacitor_count 0
foreach unit $units {
    lassign $unit name type width length column left gate right bulk side
    lassign [lindex $shape($type,$width,$length) 0] fx1 fy1 fx2 fy2
    set x $column_x($column)
    set y [expr {$unit_y($name) + $columns_bottom}]
    if {$type eq "cap"} {
        set x [expr {$column_x($column) - $column_width($column)/2.0 + $fx2}]
        box [snap [expr {$x + $fx1}]] [snap [expr {$y + $fy1}]] \
            [snap [expr {$x + $fx1}]] [snap [expr {$y + $fy1}]]
        magic::gencell sg13g2::cap_cmim $name w $width l $width nx 1 ny 1 doports 0
        incr capacitor_count
        continue
    }
    box [snap [expr {$x + $fx1}]] [snap [expr {$y + $fy1}]] \
        [snap [expr {$x + $fx1}]] [snap [expr {$y + $fy1}]]
    generate $type $width $length $name
    incr transistor_count
}

# Rings of joined units are bridged on Metal1 at the column centre.  A
# diffusion contact under 0.42 um wide has less Metal1 than M1.d allows,
# so its Metal1 is grown downwards, away from the poly contact.
foreach column $columns {
    set previous ""
    foreach unit $column_units($column) {
        lassign $unit name type width length column left gate right bulk side
        lassign $shape($type,$width,$length) fixed terminals
        lassign $fixed fx1 fy1 fx2 fy2
        set x $column_x($column)
        set y [expr {$unit_y($name) + $columns_bottom}]
        if {$type eq "cap"} {
            set previous ""
            continue
        }
        if {$unit_bridged($name)} {
            paint_rect metal1 [expr {$x - 0.2}] $previous [expr {$x + 0.2}] \
                [expr {$y + $fy1 + 0.08}]
        }
        set previous [expr {$y + $fy2 - 0.08}]
        if {$width < 0.42} {
            foreach {tx ty} [list [lindex $terminals 0] [lindex $terminals 1] \
                    [lindex $terminals 4] [lindex $terminals 5]] {
                paint_rect metal1 [expr {$x + $tx - 0.15}] [expr {$y + $ty - 0.31}] \
                    [expr {$x + $tx + 0.15}] [expr {$y + $ty + 0.1}]
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------
set half_stub [expr {$stub_width/2.0}]
set half_track [expr {$track_width/2.0}]
foreach key $half_keys {
    foreach pin $pins($key) {
        lassign $pin net column dx y kind
        set y [expr {$y + $columns_bottom}]
        set xt $track_x($key,$net)
        switch $kind {
            cap_top {
                # TopMetal1 strap from the top plate to a via stack west of
                # the bottom plate
                set west [expr {$column_x($column) - $column_width($column)/2.0}]
                set xs [expr {$west - 0.8}]
                paint_rect metal6 $xs [expr {$y - 0.85}] [expr {$west + $dx}] [expr {$y + 0.85}]
                via 5 $xs $y
                via 4 $xs $y
                paint_rect metal4 $xt [expr {$y - 0.2}] $xs [expr {$y + 0.2}]
                via 3 $xt $y
            }
            cap_bottom {
                # Via4 on the bottom plate's west edge, outside the MIM
                set west [expr {$column_x($column) - $column_width($column)/2.0}]
                set xs [expr {$west + 0.3}]
                via 4 $xs $y
                paint_rect metal4 $xt [expr {$y - 0.2}] $xs [expr {$y + 0.2}]
                via 3 $xt $y
            }
            cap_bottom_east {
                # Via4 on the bottom plate's east edge, Metal4 across the column
                set west [expr {$column_x($column) - $column_width($column)/2.0}]
                set xs [expr {$west + 2.0*$dx - 0.3}]
                via 4 $xs $y
                paint_rect metal4 $xs [expr {$y - 0.2}] $xt [expr {$y + 0.2}]
                via 3 $xt $y
            }
            default {
                # the generator covers its terminals with Metal2, rings only Metal1
                set x [expr {$column_x($column) + $dx}]
                if {$kind eq "tap"} {
                    via 1 $x $y
                }
                paint_rect metal2 $x [expr {$y - $half_stub}] $xt [expr {$y + $half_stub}]
                via 2 $xt $y
            }
        }
    }
    foreach net $half_nets($key) {
        set xt $track_x($key,$net)
        set y1 $low($key,$net)
        set y2 $high($key,$net)
        paint_rect metal3 [expr {$xt - $half_track}] [expr {$y1 - 0.2}] \
            [expr {$xt + $half_track}] [expr {$y2 + 0.2}]
        if {$net eq "vdd" || $net eq "vss"} {
            set rail [expr {$net eq "vdd" ? $vdd_rail_y : $vss_rail_y}]
            via 3 $xt $rail
            via 4 $xt $rail
        }
        if {[info exists row_y($net)] && ($net ne "vss" || $key eq $first_vss)} {
            via 3 $xt $row_y($net)
            lappend row_extent($net) $xt
        }
        if {![info exists label_at($net)]} {
            set label_at($net) [list $xt [expr {($y1 + $y2)/2.0}]]
        }
    }
}

# ----------------------------------------------------------------------------
# Band and rails
# ----------------------------------------------------------------------------
set half_row [expr {$row_width/2.0}]
set all_x {}
foreach net $band_order {
    if {$net ne "vss" && $net ne "space"} {
        set all_x [concat $all_x $row_extent($net)]
    }
}
set row_extent(vss) [concat $row_extent(vss) [lsort -real $all_x]]
foreach net [lsearch -all -inline -not -exact $band_order space] {
    set extent [lsort -real $row_extent($net)]
    paint_rect metal4 [expr {[lindex $extent 0] - 0.2}] [expr {$row_y($net) - $half_row}] \
        [expr {[lindex $extent end] + 0.2}] [expr {$row_y($net) + $half_row}]
}

set half_rail [expr {$rail_height/2.0}]
foreach net {vss vdd} rail [list $vss_rail_y $vdd_rail_y] {
    paint_rect metal5 0 [expr {$rail - $half_rail}] $east_edge [expr {$rail + $half_rail}]
    put_label $net metal5 [expr {$east_edge/2.0}] $rail 1
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach {net edge} $ports {
    if {$edge eq "rail"} {
        continue
    }
    set xt $track_x($port_key($net),$net)
    switch $edge {
        south {
            via 3 $xt [expr {$pin_zone/2.0}]
            paint_rect metal4 [expr {$xt - 0.2}] 0 [expr {$xt + 0.2}] $pin_zone
            put_label $net metal4 $xt [expr {$pin_zone/2.0}] 1
        }
        north {
            via 3 $xt $north_pin_y
            paint_rect metal4 [expr {$xt - 0.2}] [expr {$top_y - 1.2}] [expr {$xt + 0.2}] $top_y
            put_label $net metal4 $xt [expr {$top_y - 0.6}] 1
        }
        west {
            via 3 $xt $west_pin_y
            paint_rect metal4 0 [expr {$west_pin_y - 0.3}] [expr {$xt + 0.2}] \
                [expr {$west_pin_y + 0.3}]
            put_label $net metal4 0.5 $west_pin_y 1
        }
    }
    unset label_at($net)
}
set north_x {}
foreach {net edge} $ports {
    if {$edge eq "north"} {
        lappend north_x $track_x($port_key($net),$net)
    }
}
set north_x [lsort -real $north_x]
if {[lindex $north_x end] - [lindex $north_x 0] < 1.2} {
    error "north pins are [expr {[lindex $north_x end] - [lindex $north_x 0]}] um apart"
}

# inner nets labelled on their first track
foreach net [lsort [array names label_at]] {
    if {$net eq "vdd" || $net eq "vss"} {
        continue
    }
    lassign $label_at($net) x y
    put_label $net metal3 $x $y 0
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
select top cell
set bbox [box values]
puts "asdm_bias: $transistor_count transistors, $capacitor_count capacitors,\
 [format %.1f [expr {[lindex $bbox 2] - [lindex $bbox 0]}]] x\
 [format %.1f [expr {[lindex $bbox 3] - [lindex $bbox 1]}]] um"
cd $out_folder
gds write asdm_bias.gds
quit -noprompt
