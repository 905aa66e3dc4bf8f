#!/usr/bin/env tclsh
# ============================================================================
# trim.tcl  production trim of the macro in ngspice, then held codes
# ============================================================================

set here [file dirname [info script]]
source [file join $here .. tcl trim.tcl]
source [file join $here .. tcl spice.tcl]

::asdm::spice::require_env trim \
    {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP}
set header  $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set folder  $env(SIGNOFF_DIR)

# trim point
set trim_vdd    0.6
set trim_temp   27
set record_count 0
set rerun_count  0

# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

# Duty statistics of one record at a DC input.
proc measure {session vdd freq bal level} {
    global record_count rerun_count
    return [::asdm::spice::dc_stats $session [format %02d [incr record_count]] \
        $level $freq $bal $vdd rerun_count]
}

# Inputs shorted at common mode, each code pair measured once.
proc measure_shorted {freq bal} {
    global trim_session trim_vdd shorted
    if {![dict exists $shorted $freq,$bal]} {
        dict set shorted $freq,$bal [measure $trim_session $trim_vdd $freq $bal 0]
    }
    return [dict get $shorted $freq,$bal]
}

# Duty slope per volt from the records at zero input and at +10 mV.  The
# duty is linear in the OTA current, so one side serves the offset.
proc slope_of {zero high} {
    return [expr {([dict get $high duty] - [dict get $zero duty]) / 0.01}]
}

# ----------------------------------------------------------------------------
# Trim at 0.6 V and 27 C, then the held codes
# ----------------------------------------------------------------------------
# The slope Gm/(Iup + Idown) does not depend on the codes, because FREQ
# scales Gm and the sources together and BAL keeps their sum.  The slope
# of the trimmed records therefore serves the untrimmed offset too.  The
# untrimmed record is the search's first FREQ trial, at BAL 16, which
# applies no correction: FREQ scales the offset's currents and Gm alike.
if {[catch {
    set shorted {}
    set trim_session [::asdm::spice::open_session [file join $folder trim] \
        [::asdm::spice::dc_circuit $header $netlist $trim_vdd $trim_temp 6 16]]
    set untrimmed [measure_shorted 8 16]
    set codes [::asdm::trim::search measure_shorted]
    set freq [dict get $codes freq]
    set bal [dict get $codes bal]
    set trimmed [measure_shorted $freq $bal]
    set slope [slope_of $trimmed \
        [measure $trim_session $trim_vdd $freq $bal 0.01]]
    ::asdm::spice::close_session $trim_session

    if {$env(SIGNOFF_VDD) == $trim_vdd && $env(SIGNOFF_TEMP) == $trim_temp} {
        set held $trimmed
        set held_slope $slope
    } else {
        set held_session [::asdm::spice::open_session [file join $folder held] \
            [::asdm::spice::dc_circuit $header $netlist \
                $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) $freq $bal]]
        set held [measure $held_session $env(SIGNOFF_VDD) $freq $bal 0]
        set held_slope [slope_of $held \
            [measure $held_session $env(SIGNOFF_VDD) $freq $bal 0.01]]
        ::asdm::spice::close_session $held_session
    }

    set figures [dict create \
        offset_untrim_mv [::asdm::trim::offset_mv [dict get $untrimmed duty] $slope] \
        freq_trim_khz    [expr {1e-3 * [dict get $trimmed freq]}] \
        offset_trim_mv   [::asdm::trim::offset_mv [dict get $trimmed duty] $slope] \
        freq_khz         [expr {1e-3 * [dict get $held freq]}] \
        offset_mv        [::asdm::trim::offset_mv [dict get $held duty] $held_slope] \
        slope_per_v      $held_slope]
} message]} {
    puts stderr "trim: $message"
    exit 1
}

puts "freq_code = $freq"
puts "bal_code = $bal"
puts "trim_records = $record_count"
puts "trim_reruns = $rerun_count"
dict for {name value} $figures {
    puts [format "%s = %.5g" $name $value]
}
