#!/usr/bin/env tclsh
# ============================================================================
# post.tcl  prints a deck bench's figures from its waveforms
# ============================================================================

source [file join [file dirname [info script]] .. tcl figures.tcl]

if {[llength $argv] < 1} {
    puts stderr "usage: post.tcl BENCH ?WAVEFILE ...?"
    exit 2
}
set bench [lindex $argv 0]
set paths [lrange $argv 1 end]
if {[llength $paths] == 0} {
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "post: SIGNOFF_DIR is not set and no waveform was named"
        exit 2
    }
    set paths [lsort [glob -nocomplain -directory $env(SIGNOFF_DIR) wave_*.txt]]
}

# cycles before and after a supply event, and cycles skipped after it
set windows {
    modulate         {}
    slope            {}
    startup          {}
    power            {}
    psr_step         {8 2}
    psr_ripple       {4 2}
    psr_ripple_10mhz {1 0}
}
if {![dict exists $windows $bench]} {
    puts stderr "post: unknown bench $bench"
    exit 2
}
set procedure [string map {_10mhz {}} $bench]

if {[catch {
    if {[llength $paths] == 0} {
        error "no waveform file was written"
    }
    set tables {}
    foreach path $paths {
        lappend tables [::asdm::wave::read_table $path]
    }
    set figures [::asdm::figures::$procedure $tables {*}[dict get $windows $bench]]
} message]} {
    puts stderr "post: $bench: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
