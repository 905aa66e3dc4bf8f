#!/usr/bin/env tclsh
# ============================================================================
# readout_scan.tcl  read-out error at every lock point of the trim
# ============================================================================

source [file join [file dirname [info script]] readout.tcl]

proc scan_main {} {
    global env
    ::asdm::spice::require_env readout_scan {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR
        SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}
    set folder $env(SIGNOFF_DIR)
    set setup [prepare $folder readout_scan.tcl]
    set freq [dict get $setup freq]
    set bal [dict get $setup bal]
    set params [dict get $setup params]

    # slope from the tone, as in the readout bench
    set tone [tone_run [dict get $setup readout] [file join $folder tone] $params $freq $bal \
        [expr {1e-6 * [dict get $setup fit blocks noise_uvrms]}]]
    set slope [dict get $tone gain_per_v]

    # every lock point, each on its own seed
    set points [locks $setup]
    set runs [dc_runs [dict get $setup readout] [file join $folder dc] $params $freq $bal \
        [lmap point $points {lindex $point 0}] $slope]

    set channel [open [file join $folder scan.txt] w]
    puts $channel "# FREQ $freq, BAL $bal: vin_mv clocks error_uv"
    set worst 0.0
    set worst_mv 0.0
    set squares 0.0
    set over 0
    set differ [dict get $tone differ]
    foreach point $points run $runs {
        lassign $point vin clocks
        set error [dict get $run error_uv]
        puts $channel [format "%9.5f %4d %7.3f" [expr {1e3 * $vin}] $clocks $error]
        if {$error > $worst} {
            set worst $error
            set worst_mv [expr {1e3 * $vin}]
        }
        set squares [expr {$squares + $error ** 2}]
        if {$error > 8.0} {
            incr over
        }
        incr differ [dict get $run differ]
    }
    close $channel
    return [dict create \
        lock_points       [llength $points] \
        worst_error_uv    $worst \
        worst_mv          $worst_mv \
        rms_error_uv      [expr {sqrt($squares / [llength $points])}] \
        points_over_8uv   $over \
        freq_code         $freq \
        bal_code          $bal \
        slope_per_v       $slope \
        sndr_db           [dict get $tone sndr_db] \
        sample_mismatches $differ]
}

if {[catch {scan_main} figures]} {
    puts stderr "readout_scan: $figures"
    exit 1
}
print_figures $figures
