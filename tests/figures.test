# ============================================================================
# figures.test  bench figures on synthetic modulator waveforms
# ============================================================================

source [file join [file dirname [info script]] .. tcl figures.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

# near-ideal edges, so that the answers below are exact
set ::synthetic::edge 1e-12

# Segment of a modulator with a known slope of 22 /V at 50 kHz.
proc dc_segment {duration vin vdd {slope 22.0} {shift 0.0}} {
    set duty [expr {0.5 + $slope * $vin + $shift}]
    list $duration $vin $vdd [expr {$duty * 20e-6}] [expr {(1 - $duty) * 20e-6}]
}

# One record a DC input.
proc dc_records {levels {slope 22.0}} {
    set tables {}
    foreach level $levels {
        lappend tables [::synthetic::table [list [dc_segment 100e-6 $level 0.6 $slope]]]
    }
    return $tables
}

test figures-modulate-1 {duty swing of a known modulator} -body {
    set figures [::asdm::figures::modulate [dc_records {-0.01 0.0 0.01}]]
    list [format %.4f [dict get $figures duty_swing]] \
        [format %.4f [dict get $figures duty_neg]] \
        [format %.4f [dict get $figures duty_pos]] \
        [format %.1f [dict get $figures freq_khz]]
} -result {0.4400 0.2800 0.7200 50.0}

test figures-modulate-2 {records in any order} -body {
    set figures [::asdm::figures::modulate [dc_records {0.01 -0.01 0.0}]]
    format %.4f [dict get $figures duty_swing]
} -result 0.4400

# The input at which the duty is one half, from the three points of one run.
test figures-modulate-3 {offset of a modulator whose duty sits high} -body {
    set tables {}
    foreach level {-0.01 0.0 0.01} {
        lappend tables [::synthetic::table [list [dc_segment 100e-6 $level 0.6 22.0 0.011]]]
    }
    format %.3f [dict get [::asdm::figures::modulate $tables] offset_mv]
} -result -0.500

test figures-modulate-4 {offset of a modulator whose duty sits low, twice the slope} -body {
    set tables {}
    foreach level {0.01 0.0 -0.01} {
        lappend tables [::synthetic::table [list [dc_segment 100e-6 $level 0.6 44.0 -0.011]]]
    }
    format %.3f [dict get [::asdm::figures::modulate $tables] offset_mv]
} -result 0.250

test figures-modulate-5 {falling slope fails the offset} -body {
    ::asdm::figures::modulate [dc_records {-0.01 0.0 0.01} -22.0]
} -returnCodes error -match glob -result {*slope*not positive*}

test figures-slope-1 {slope per volt, sign kept} -body {
    format %.2f [dict get [::asdm::figures::slope [dc_records {0.01 -0.01} -18.0]] \
        duty_slope_per_v]
} -result -18.00

test figures-slope-2 {missing input point fails} -body {
    ::asdm::figures::slope [dc_records {0.01}]
} -returnCodes error -match glob -result {*no DC input point at -0.01*}

test figures-dc-1 {a record whose input moves fails} -body {
    ::asdm::figures::dc_point [::synthetic::table [list \
        [dc_segment 100e-6 0.0 0.6] [dc_segment 100e-6 0.01 0.6]]]
} -returnCodes error -match glob -result {*input of a DC record moves*}

test figures-dc-2 {a record with no whole cycle fails} -body {
    ::asdm::figures::dc_point [::synthetic::table [list [dc_segment 15e-6 0.0 0.6]]]
} -returnCodes error -match glob -result {*too few for one cycle*}

test figures-dc-3 {one whole cycle is a point} -body {
    lassign [::asdm::figures::dc_point [::synthetic::table [list [dc_segment 45e-6 0.0 0.6]]]] level stats
    dict get $stats count
} -result 1

# Step up shifts the duty by up, step down by down, in duty.
proc step_records {up down} {
    list {*}[dc_records {-0.01 0.01}] [::synthetic::table [list \
        [dc_segment 200e-6 0.0 0.55] \
        [dc_segment 240e-6 0.0 0.65 22.0 $up] \
        [dc_segment 240e-6 0.0 0.55 22.0 [expr {$up + $down}]]]]
}

test figures-psr-step-1 {larger shift when the second step is worse} -body {
    set figures [::asdm::figures::psr_step [step_records 0.011 -0.022]]
    list [format %.3f [dict get $figures shift_up_mv]] \
        [format %.3f [dict get $figures shift_down_mv]] \
        [format %.3f [dict get $figures shift_mv]]
} -result {0.500 -1.000 -1.000}

test figures-psr-step-2 {larger shift when the first step is worse} -body {
    set figures [::asdm::figures::psr_step [step_records -0.022 0.011]]
    list [format %.3f [dict get $figures shift_up_mv]] \
        [format %.3f [dict get $figures shift_mv]]
} -result {-1.000 -1.000}

test figures-psr-step-3 {a supply with no step fails} -body {
    ::asdm::figures::psr_step [list {*}[dc_records {-0.01 0.01}] \
        [::synthetic::table [list [dc_segment 600e-6 0.0 0.6]]]]
} -returnCodes error -match glob -result {*no step*}

test figures-psr-step-4 {too few cycles before the step fails} -body {
    ::asdm::figures::psr_step [list {*}[dc_records {-0.01 0.01}] \
        [::synthetic::table [list \
            [dc_segment 100e-6 0.0 0.55] \
            [dc_segment 240e-6 0.0 0.65] \
            [dc_segment 240e-6 0.0 0.55]]]]
} -returnCodes error -match glob -result {*rising edges before*}

test figures-psr-ripple-1 {shift after ripple onset} -body {
    set records [list {*}[dc_records {-0.01 0.01}] [::synthetic::table [list \
        [dc_segment 200e-6 0.0 0.6] \
        [dc_segment 240e-6 0.0 0.62 22.0 0.0044]]]]
    format %.3f [dict get [::asdm::figures::psr_ripple $records] shift_mv]
} -result 0.200

test figures-psr-ripple-2 {a supply with no ripple fails} -body {
    ::asdm::figures::psr_ripple [list {*}[dc_records {-0.01 0.01}] \
        [::synthetic::table [list [dc_segment 400e-6 0.0 0.6]]]]
} -returnCodes error -match glob -result {*no ripple*}

# A train of 1 ns edges at the times given, in us, at 0.6 V and 0 V input.
proc edge_table {rises falls stop} {
    set events {}
    foreach t $rises {
        lappend events [list [expr {1e-6 * $t}] 1]
    }
    foreach t $falls {
        lappend events [list [expr {1e-6 * $t}] 0]
    }
    set times {0.0}
    set y {0.0}
    set level 0.0
    foreach event [lsort -real -index 0 $events] {
        lassign $event t high
        lappend times $t $level
        set level [expr {$high ? 0.6 : 0.0}]
        lappend times [expr {$t + 1e-9}] $level
    }
    set pairs $times
    set times {}
    set y {}
    foreach {t v} [lrange $pairs 1 end] {
        lappend times $t
        lappend y $v
    }
    set times [linsert $times 0 0.0]
    set y [linsert $y 0 0.0]
    lappend times [expr {1e-6 * $stop}]
    lappend y $level
    set count [llength $times]
    return [dict create time $times v(y) $y v(vid) [lrepeat $count 0.0] \
        v(vdd) [lrepeat $count 0.6]]
}

test figures-records-1 {a steady train has no error} -body {
    set table [edge_table {10 30 50 70 90} {20 40 60 80} 91]
    set result [::asdm::figures::records [list $table]]
    list [format %.4f [dict get $result freq_error_pct]] \
        [format %.4f [dict get $result duty_error]]
} -result {0.0000 0.0000}

test figures-records-2 {a long first high phase shows as a duty error} -body {
    set table [edge_table {10 30 50 70 90} {22 40 60 80} 91]
    format %.4f [dict get [::asdm::figures::records [list $table]] duty_error]
} -result 0.0750

test figures-records-3 {a long first cycle shows as a frequency error} -body {
    set table [edge_table {10 35 55 75 95} {22.5 45 65 85} 96]
    format %.3f [dict get [::asdm::figures::records [list $table]] freq_error_pct]
} -result -15.000

test figures-records-4 {the worst record wins in either order} -body {
    set small [edge_table {10 30 50 70 90} {21 40 60 80} 91]
    set large [edge_table {10 30 50 70 90} {18 40 60 80} 91]
    list [format %.4f [dict get [::asdm::figures::records [list $small $large]] duty_error]] \
        [format %.4f [dict get [::asdm::figures::records [list $large $small]] duty_error]]
} -result {-0.0750 -0.0750}

test figures-records-5 {a record of three cycles fails} -body {
    ::asdm::figures::records [list [edge_table {10 30 50 70} {20 40 60} 71]]
} -returnCodes error -match glob -result {*too few for four cycles*}

test figures-power-1 {100 nA at 0.6 V is 60 nW} -body {
    set table [::synthetic::table [list [dc_segment 200e-6 0.0 0.6]] 100e-9]
    format %.2f [dict get [::asdm::figures::power [list $table]] power_nw]
} -result 60.00

test figures-startup-1 {third rising edge after the ramp} -body {
    set table [::synthetic::table [list [dc_segment 100e-6 0.0 0.6]]]
    format %.3f [dict get [::asdm::figures::startup [list $table]] startup_us]
} -result 50.000

test figures-startup-2 {an oscillator that never starts fails} -body {
    set table [dict create time {0 1e-6 2e-6} v(y) {0 0 0} v(vid) {0 0 0} \
        v(vdd) {0 0.6 0.6}]
    ::asdm::figures::startup [list $table]
} -returnCodes error -match glob -result {*third edge never came*}

set ::synthetic::edge 10e-9

test figures-difference-1 {the largest duty difference wins in either order} -body {
    set transistor {a 0.500 b 0.720 c 0.280}
    set small {a 0.502 b 0.715 c 0.281}
    set large {a 0.502 b 0.735 c 0.281}
    list [format %.4f [::asdm::figures::largest_difference $transistor $small]] \
        [format %.4f [::asdm::figures::largest_difference $transistor $large]] \
        [format %.4f [::asdm::figures::largest_difference $large $transistor]] \
        [format %.4f [::asdm::figures::largest_difference {a 0.3 b 0.7} {b 0.7 a 0.31}]]
} -result {0.0050 0.0150 0.0150 0.0100}

test figures-difference-2 {a sign slip shows as a large difference} -body {
    format %.3f [::asdm::figures::largest_difference {low 0.28 high 0.72} {low 0.72 high 0.28}]
} -result 0.440

test figures-difference-3 {a missing point fails} -body {
    ::asdm::figures::largest_difference {a 0.5 b 0.7} {a 0.5}
} -returnCodes error -match glob -result {*differ*}

test figures-difference-4 {no points fails} -body {
    ::asdm::figures::largest_difference {} {}
} -returnCodes error -match glob -result {*no points*}
