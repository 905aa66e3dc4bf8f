#!/usr/bin/env tclsh
# ============================================================================
# readout_logic.tcl  read-out logic testbench runs in Icarus
# ============================================================================

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]

# Each run is one build: name, R, W and the testbench's plusargs.  The
# default R is run only to its first samples, to keep the CPU down.
set runs {
    {main         1024 16 {+slow}}
    {fine_scale    128 16 {+periods}}
    {wide_window   256 64 {+periods}}
    {default     16384 64 {+quick}}
}

# counts of the testbench that are summed over the runs and printed
set counts {failures samples first_samples held_high held_low periods
            periods_saturated resets clocks}

# Longest a run may take; the longest takes about 12 s.
set run_seconds 300

# ----------------------------------------------------------------------------
# Tools and folders
# ----------------------------------------------------------------------------
proc fail {message} {
    puts stderr "readout_logic: $message"
    exit 1
}

foreach tool {iverilog vvp timeout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}

if {[info exists env(SIGNOFF_DIR)]} {
    set work [file normalize $env(SIGNOFF_DIR)]
} else {
    set work [file join $root build readout_logic]
}
file mkdir $work

set sources [concat \
    [list [file join $root benches readout_logic_tb.sv]] \
    [lsort [glob -directory [file join $root rtl] *.sv]]]

# ----------------------------------------------------------------------------
# Builds and runs
# ----------------------------------------------------------------------------
proc build {name r w} {
    global work sources
    set image [file join $work $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale \
            -Preadout_logic_tb.R=$r -Preadout_logic_tb.W=$w \
            -o $image {*}$sources 2>@1} output]} {
        fail "build $name failed:\n$output"
    }
    if {![file exists $image]} {
        fail "build $name wrote no image"
    }
    return $image
}

proc run {name image plusargs} {
    global work run_seconds
    if {[catch {exec timeout $run_seconds vvp -n $image {*}$plusargs 2>@1} output]} {
        fail "run $name failed:\n$output"
    }
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    return $output
}

# Figures printed by the testbench as 'name = integer', each exactly once.
proc figures {name output names} {
    set values {}
    foreach figure $names {
        set found [regexp -all -line -inline "^$figure = (\\S+)\$" $output]
        if {[llength $found] != 2} {
            fail "run $name printed [expr {[llength $found] / 2}] values of $figure, not one"
        }
        set value [lindex $found 1]
        if {![string is entier -strict $value] || $value < 0} {
            fail "run $name printed $figure = $value"
        }
        dict set values $figure $value
    }
    return $values
}

set totals {}
foreach figure $counts {
    dict set totals $figure 0
}

foreach entry $runs {
    lassign $entry name r w plusargs
    set output [run $name [build $name $r $w] $plusargs]
    set values [figures $name $output $counts]
    if {[dict get $values failures] > 0} {
        foreach line [split $output \n] {
            if {[string match "mismatch:*" $line]} {
                puts "$name $line"
            }
        }
    }
    foreach figure $counts {
        dict incr totals $figure [dict get $values $figure]
    }
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
foreach figure $counts {
    puts "$figure = [dict get $totals $figure]"
}
