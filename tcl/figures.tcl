# ============================================================================
# figures.tcl  bench figures from modulator waveforms
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] wave.tcl]

namespace eval ::asdm::figures {}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc ::asdm::figures::edges {table} {
    set times [::asdm::wave::column $table time]
    set supply [::asdm::wave::column $table v(vdd)]
    set level [expr {0.5 * [lindex $supply end]}]
    return [::asdm::wave::crossings $times [::asdm::wave::column $table v(y)] $level]
}

# Duty and frequency of one record at a DC input, over the whole cycles
# from the first rising edge of y on.  Each record starts from its own
# operating point, so the transconductor and the bias lines need no
# settling cycles.  Returns {level stats}.
proc ::asdm::figures::dc_point {table {skip 0}} {
    set stimulus [::asdm::wave::column $table v(vid)]
    set level [lindex $stimulus 0]
    foreach value $stimulus {
        if {abs($value - $level) > 1e-5} {
            error "figures: the input of a DC record moves from\
                [format %.4g $level] V to [format %.4g $value] V"
        }
    }
    set edges [edges $table]
    set rises [dict get $edges rise]
    if {[llength $rises] < $skip + 2} {
        error "figures: the record at [format %.4g $level] V holds\
            [llength $rises] rising edges, too few for one cycle"
    }
    set times [::asdm::wave::column $table time]
    set cycles [::asdm::wave::cycles $edges [lindex $rises $skip] [lindex $times end]]
    return [list $level [::asdm::wave::stats $cycles]]
}

# DC points of a list of records.
proc ::asdm::figures::dc_points {tables} {
    set result {}
    foreach table $tables {
        lappend result [dc_point $table]
    }
    return $result
}

# The record whose input sits at the level asked for, within 1 mV.
proc ::asdm::figures::record_at {tables level} {
    foreach table $tables {
        if {abs([lindex [::asdm::wave::column $table v(vid)] 0] - $level) < 1e-3} {
            return $table
        }
    }
    error "figures: no record at [format %.4g $level] V"
}

# The point at the level asked for, within 1 mV.
proc ::asdm::figures::point_at {points level} {
    foreach point $points {
        lassign $point found stats
        if {abs($found - $level) < 1e-3} {
            return $point
        }
    }
    error "figures: no DC input point at [format %.4g $level] V"
}

# Duty slope per volt from the points at -10 mV and +10 mV.
proc ::asdm::figures::slope_of {points} {
    lassign [point_at $points -0.01] low low_stats
    lassign [point_at $points 0.01] high high_stats
    return [expr {([dict get $high_stats duty] - [dict get $low_stats duty]) \
        / ($high - $low)}]
}

# Input-referred shift in mV of a duty change, by a slope per volt.
proc ::asdm::figures::shift_mv {duty_before duty_after slope} {
    if {$slope <= 0} {
        error "figures: slope [format %.4g $slope] /V is not positive"
    }
    return [expr {1e3 * ($duty_after - $duty_before) / $slope}]
}

# Largest magnitude of the difference between two figures at the same
# points, each a dict keyed by point.  Both must hold exactly the same points.
proc ::asdm::figures::largest_difference {first second} {
    if {[dict size $first] == 0} {
        error "figures: no points to compare"
    }
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {
        error "figures: the points [lsort [dict keys $first]] and\
            [lsort [dict keys $second]] differ"
    }
    set largest 0.0
    dict for {point value} $first {
        set largest [expr {max($largest, abs($value - [dict get $second $point]))}]
    }
    return $largest
}

# Duty of count cycles before t_event against count cycles after it,
# skipping skip cycles.
proc ::asdm::figures::duty_around {edges t_event count skip} {
    lassign [::asdm::wave::window_before $edges $t_event $count] a b
    set before [::asdm::wave::stats [::asdm::wave::cycles $edges $a $b]]
    lassign [::asdm::wave::window $edges $t_event $skip $count] a b
    set after [::asdm::wave::stats [::asdm::wave::cycles $edges $a $b]]
    return [list [dict get $before duty] [dict get $after duty]]
}

# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

proc ::asdm::figures::modulate {tables} {
    set points [dc_points $tables]
    lassign [point_at $points -0.01] level negative
    lassign [point_at $points 0.0] level zero
    lassign [point_at $points 0.01] level positive
    return [dict create \
        duty_neg   [dict get $negative duty] \
        duty_zero  [dict get $zero duty] \
        duty_pos   [dict get $positive duty] \
        duty_swing [expr {[dict get $positive duty] - [dict get $negative duty]}] \
        offset_mv  [shift_mv [dict get $zero duty] 0.5 [slope_of $points]] \
        freq_khz   [expr {1e-3 * [dict get $zero freq]}]]
}

proc ::asdm::figures::slope {tables} {
    return [dict create duty_slope_per_v [slope_of [dc_points $tables]]]
}

# Time from the start of the supply ramp to the third rising edge of y.
proc ::asdm::figures::startup {tables} {
    set table [record_at $tables 0.0]
    set times [::asdm::wave::column $table time]
    set supply [::asdm::wave::column $table v(vdd)]
    set final [lindex $supply end]
    set ramp_start {}
    foreach t $times v $supply {
        if {$v > 0.01 * $final} {
            set ramp_start $t
            break
        }
    }
    if {$ramp_start eq ""} {
        error "figures: the supply never rises"
    }
    set rises [dict get [edges $table] rise]
    if {[llength $rises] < 3} {
        error "figures: y rose [llength $rises] times, the third edge never came"
    }
    return [dict create startup_us [expr {1e6 * ([lindex $rises 2] - $ramp_start)}]]
}

# Slope from the records at -10 mV and +10 mV.  The record at zero input
# holds the supply event.
proc ::asdm::figures::event_record {tables} {
    set slope [slope_of [dc_points [list \
        [record_at $tables -0.01] [record_at $tables 0.01]]]]
    return [list $slope [record_at $tables 0.0]]
}

# Supply stepped up and back down: the larger input-referred shift of the
# two steps.
proc ::asdm::figures::psr_step {tables {count 8} {skip 2}} {
    lassign [event_record $tables] slope table
    set times [::asdm::wave::column $table time]
    set supply [::asdm::wave::column $table v(vdd)]
    set low [lindex $supply 0]
    set high $low
    foreach v $supply {
        if {$v > $high} {
            set high $v
        }
    }
    if {$high - $low < 0.05} {
        error "figures: the supply holds no step"
    }
    set steps [::asdm::wave::crossings $times $supply [expr {0.5 * ($low + $high)}]]
    if {[llength [dict get $steps rise]] != 1 || [llength [dict get $steps fall]] != 1} {
        error "figures: the supply must step up once and down once"
    }
    set edges [edges $table]
    lassign [duty_around $edges [dict get $steps rise] $count $skip] before after
    set shift_up [shift_mv $before $after $slope]
    lassign [duty_around $edges [dict get $steps fall] $count $skip] before after
    set shift_down [shift_mv $before $after $slope]
    return [dict create \
        slope_per_v   $slope \
        shift_up_mv   $shift_up \
        shift_down_mv $shift_down \
        shift_mv      [::asdm::wave::worst $shift_up $shift_down]]
}

# Supply ripple added mid-run: input-referred shift of the duty.
proc ::asdm::figures::psr_ripple {tables {count 8} {skip 2}} {
    lassign [event_record $tables] slope table
    set times [::asdm::wave::column $table time]
    set supply [::asdm::wave::column $table v(vdd)]
    set rest [lindex $supply 0]
    set onset {}
    foreach t $times v $supply {
        if {abs($v - $rest) > 0.005} {
            set onset $t
            break
        }
    }
    if {$onset eq ""} {
        error "figures: the supply carries no ripple"
    }
    lassign [duty_around [edges $table] $onset $count $skip] before after
    return [dict create \
        slope_per_v $slope \
        duty_before $before \
        duty_after  $after \
        shift_mv    [shift_mv $before $after $slope]]
}

# Supply power over count whole cycles at zero input, reference current
# included, because the reference source hangs from the same supply.
proc ::asdm::figures::power {tables {count 8} {skip 1}} {
    set table [record_at $tables 0.0]
    set times [::asdm::wave::column $table time]
    set supply [::asdm::wave::column $table v(vdd)]
    set current [::asdm::wave::column $table i(vsup)]
    set edges [edges $table]
    lassign [::asdm::wave::window $edges [lindex $times 0] $skip $count] a b
    set product {}
    foreach v $supply i $current {
        lappend product [expr {-$v * $i}]
    }
    set stats [::asdm::wave::stats [::asdm::wave::cycles $edges $a $b]]
    return [dict create \
        power_nw [expr {1e9 * [::asdm::wave::average $times $product $a $b]}] \
        freq_khz [expr {1e-3 * [dict get $stats freq]}] \
        duty     [dict get $stats duty]]
}

# One-cycle records against four-cycle records at each DC input: the
# largest frequency difference in percent and duty difference.  Each
# record holds at least five rising edges.
proc ::asdm::figures::records {tables} {
    set freq_error 0.0
    set duty_error 0.0
    foreach table $tables {
        set edges [edges $table]
        set rises [dict get $edges rise]
        if {[llength $rises] < 5} {
            error "figures: a record holds [llength $rises] rising edges,\
                too few for four cycles"
        }
        set first [::asdm::wave::stats [::asdm::wave::cycles $edges \
            [lindex $rises 0] [lindex $rises 1]]]
        set four [::asdm::wave::stats [::asdm::wave::cycles $edges \
            [lindex $rises 0] [lindex $rises 4]]]
        set freq_error [::asdm::wave::worst $freq_error [expr {100.0 * \
            ([dict get $first freq] / [dict get $four freq] - 1.0)}]]
        set duty_error [::asdm::wave::worst $duty_error \
            [expr {[dict get $first duty] - [dict get $four duty]}]]
    }
    return [dict create freq_error_pct $freq_error duty_error $duty_error]
}

package provide asdm::figures 1.0
