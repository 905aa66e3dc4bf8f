#!/usr/bin/env tclsh
# ============================================================================
# records.tcl  one-cycle records against four-cycle records
# ============================================================================

set here [file dirname [info script]]
source [file join $here .. tcl spice.tcl]

::asdm::spice::require_env records \
    {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP}
set vdd $env(SIGNOFF_VDD)
set rerun_count 0

# A record at FREQ 6, BAL 16 to the sixth rising edge of y.
proc long_record {session index level max_step} {
    global vdd
    return [::asdm::spice::record $session $index $level 6 16 $vdd $max_step 6]
}

# The session's first record places p_start, as the first record of a
# trim point does, so each long record starts as the trim's records do
# and holds their one cycle and the four whole cycles from its first edge.
if {[catch {
    set session [::asdm::spice::open_session [file join $env(SIGNOFF_DIR) records] \
        [::asdm::spice::dc_circuit $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $vdd $env(SIGNOFF_TEMP) 6 16]]
    ::asdm::spice::dc_stats $session 00 0 6 16 $vdd rerun_count
    set tables {}
    set index 0
    foreach level {-0.01 0.0 0.01} {
        lappend tables [::asdm::spice::record_retried \
            [list long_record $session [format %02d [incr index]] $level] rerun_count]
    }
    ::asdm::spice::close_session $session
    set figures [::asdm::figures::records $tables]
} message]} {
    puts stderr "records: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.5g" $name $value]
}
