#!/usr/bin/env tclsh
# ============================================================================
# trim.tcl  production trim of the macro in ngspice, then held codes
# ============================================================================

set here [file dirname [info script]]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl spice.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set folder  $env(SIGNOFF_DIR)

# trim point
set trim_vdd  0.6
set trim_temp 27
set run_count 0
set rerun_count 0

# One ngspice run with a transient for each input level.  Returns a dict of
# level to duty statistics.
proc run_levels {vdd temp freq bal levels} {
    global header netlist folder run_count rerun_count
    incr run_count
    set dir [file join $folder [format "run%02d_f%d_b%d" $run_count $freq $bal]]
    set tables [::asdm::spice::run_retried $dir \
        [list ::asdm::spice::dc_deck $header $netlist $vdd $temp $freq $bal $levels] \
        rerun_count]
    if {[llength $tables] != [llength $levels]} {
        error "trim: run in $dir wrote [llength $tables] records for\
            [llength $levels] inputs"
    }
    set result {}
    foreach point [::asdm::figures::dc_points $tables] {
        lassign $point level stats
        dict set result [format %.4f $level] $stats
    }
    foreach level $levels {
        if {![dict exists $result [format %.4f $level]]} {
            error "trim: run in $dir has no record at $level V"
        }
    }
    return $result
}

# Inputs shorted at common mode.
proc measure_shorted {freq bal} {
    global trim_vdd trim_temp
    return [dict get [run_levels $trim_vdd $trim_temp $freq $bal {0}] 0.0000]
}

# Frequency at zero input and offset from the slope of the same run.
proc characterise {vdd temp freq bal} {
    set points [run_levels $vdd $temp $freq $bal {-0.01 0 0.01}]
    set low [dict get $points -0.0100]
    set zero [dict get $points 0.0000]
    set high [dict get $points 0.0100]
    set slope [expr {([dict get $high duty] - [dict get $low duty]) / 0.02}]
    return [dict create \
        freq_khz  [expr {1e-3 * [dict get $zero freq]}] \
        offset_mv [::asdm::trim::offset_mv [dict get $zero duty] $slope] \
        slope     $slope \
        zero      $zero]
}

if {[catch {
    set untrimmed [characterise $trim_vdd $trim_temp 6 16]
    set codes [::asdm::trim::search measure_shorted \
        [dict create 6,16 [dict get $untrimmed zero]]]
    set freq [dict get $codes freq]
    set bal [dict get $codes bal]
    set trimmed [characterise $trim_vdd $trim_temp $freq $bal]
    if {$env(SIGNOFF_VDD) == $trim_vdd && $env(SIGNOFF_TEMP) == $trim_temp} {
        set held $trimmed
    } else {
        set held [characterise $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $freq $bal]
    }
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "freq_code = $freq"
puts "bal_code = $bal"
puts "trim_runs = $run_count"
puts "trim_reruns = $rerun_count"
puts [format "offset_untrim_mv = %.5g" [dict get $untrimmed offset_mv]]
puts [format "freq_trim_khz = %.5g" [dict get $trimmed freq_khz]]
puts [format "offset_trim_mv = %.5g" [dict get $trimmed offset_mv]]
puts [format "freq_khz = %.5g" [dict get $held freq_khz]]
puts [format "offset_mv = %.5g" [dict get $held offset_mv]]
puts [format "slope_per_v = %.5g" [dict get $held slope]]
