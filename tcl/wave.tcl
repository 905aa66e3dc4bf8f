# ============================================================================
# wave.tcl  duty-cycle and period extraction from waveforms
# ============================================================================

package require Tcl 8.6

namespace eval ::asdm::wave {
    namespace export read_table column crossings cycles stats window \
        window_before average worst
}

# ----------------------------------------------------------------------------
# Table reading
# ----------------------------------------------------------------------------

# Reads an ngspice wrdata file written with wr_singlescale and wr_vecnames,
# whose first column is scale (time, or v-sweep of a DC sweep).  Any line
# that is not all numbers, or has the wrong count, is an error, because a
# half-written file must never yield a figure.
proc ::asdm::wave::read_table {path {scale time}} {
    if {![file readable $path]} {
        error "wave: no waveform file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "wave: $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne $scale} {
        error "wave: $path has no header line starting with $scale"
    }
    set width [llength $names]
    foreach name $names {
        dict set table $name {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "wave: $path line $row has [llength $fields] fields, not $width"
        }
        foreach name $names value $fields {
            if {![regexp $number $value]} {
                error "wave: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }

    set times [dict get $table $scale]
    set previous -Inf
    foreach t $times {
        if {$t < $previous} {
            error "wave: $path time runs backwards at $t"
        }
        set previous $t
    }
    return $table
}

proc ::asdm::wave::column {table name} {
    if {![dict exists $table $name]} {
        error "wave: no column $name (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

# Crossings of a level, linearly interpolated, as a dict of rise and fall
# time lists.
proc ::asdm::wave::crossings {times values level} {
    if {[llength $times] != [llength $values]} {
        error "wave: times and values differ in length"
    }
    set rises {}
    set falls {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v0 < $level && $v1 >= $level} {
            lappend rises [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        } elseif {$v0 >= $level && $v1 < $level} {
            lappend falls [expr {$t0 + ($v0 - $level) * ($t1 - $t0) / ($v0 - $v1)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [dict create rise $rises fall $falls]
}

# Whole cycles that start on a rising edge at or after t_start and end on
# the next rising edge at or before t_stop.  Each cycle is
# {rise fall next_rise}.
proc ::asdm::wave::cycles {edges t_start t_stop} {
    set rises [dict get $edges rise]
    set falls [dict get $edges fall]
    set result {}
    set count [llength $rises]
    for {set k 0} {$k < $count - 1} {incr k} {
        set rise [lindex $rises $k]
        set next [lindex $rises [expr {$k + 1}]]
        if {$rise < $t_start || $next > $t_stop} {
            continue
        }
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise && $candidate < $next} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "wave: no falling edge between rises at $rise and $next"
        }
        lappend result [list $rise $fall $next]
    }
    return $result
}

# Duty, period and phase times over whole cycles.  y is high during
# discharge, so t_high is the discharge phase and t_low the charge phase.
proc ::asdm::wave::stats {cycle_list} {
    set count [llength $cycle_list]
    if {$count == 0} {
        error "wave: no whole cycle in the window"
    }
    set high 0.0
    set total 0.0
    set inverse_sum 0.0
    foreach cycle $cycle_list {
        lassign $cycle rise fall next
        set t_high [expr {$fall - $rise}]
        set t_low [expr {$next - $fall}]
        set high [expr {$high + $t_high}]
        set total [expr {$total + $next - $rise}]
        set inverse_sum [expr {$inverse_sum + 1.0 / $t_low + 1.0 / $t_high}]
    }
    set t_high [expr {$high / $count}]
    set t_low [expr {($total - $high) / $count}]
    return [dict create \
        count          $count \
        duty           [expr {$high / $total}] \
        period         [expr {$total / $count}] \
        t_high         $t_high \
        t_low          $t_low \
        freq           [expr {$count / $total}] \
        freq_balanced  [expr {$inverse_sum / (4.0 * $count)}]]
}

# The window of count cycles that begins at the rising edge after skipping
# skip cycles from t_event.  Returns {t_start t_stop}.
proc ::asdm::wave::window {edges t_event skip count} {
    set after {}
    foreach rise [dict get $edges rise] {
        if {$rise > $t_event} {
            lappend after $rise
        }
    }
    if {[llength $after] < $skip + $count + 1} {
        error "wave: only [llength $after] rising edges after $t_event,\
            need [expr {$skip + $count + 1}]"
    }
    return [list [lindex $after $skip] [lindex $after [expr {$skip + $count}]]]
}

# The window of the last count cycles that end at or before t_event.
proc ::asdm::wave::window_before {edges t_event count} {
    set before {}
    foreach rise [dict get $edges rise] {
        if {$rise <= $t_event} {
            lappend before $rise
        }
    }
    if {[llength $before] < $count + 1} {
        error "wave: only [llength $before] rising edges before $t_event,\
            need [expr {$count + 1}]"
    }
    return [list [lindex $before end-$count] [lindex $before end]]
}

# ----------------------------------------------------------------------------
# Averages
# ----------------------------------------------------------------------------

# Time average of a sampled signal between t_start and t_stop, trapezoidal.
proc ::asdm::wave::average {times values t_start t_stop} {
    if {$t_stop <= $t_start} {
        error "wave: empty averaging window"
    }
    set area 0.0
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set a [expr {max($t0, $t_start)}]
        set b [expr {min($t1, $t_stop)}]
        if {$b > $a && $t1 > $t0} {
            set va [expr {$v0 + ($v1 - $v0) * ($a - $t0) / ($t1 - $t0)}]
            set vb [expr {$v0 + ($v1 - $v0) * ($b - $t0) / ($t1 - $t0)}]
            set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
        }
        set t0 $t1
        set v0 $v1
    }
    if {[lindex $times 0] > $t_start || [lindex $times end] < $t_stop} {
        error "wave: averaging window runs outside the record"
    }
    return [expr {$area / ($t_stop - $t_start)}]
}

# The one of two signed figures with the larger magnitude.
proc ::asdm::wave::worst {a b} {
    if {abs($b) > abs($a)} {
        return $b
    }
    return $a
}

package provide asdm::wave 1.0
