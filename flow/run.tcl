#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  the read-out through the stock OpenROAD flow
# ============================================================================
# Extra arguments go to make, for example a target or VERILOG_FILES=...

set root [file normalize [file join [file dirname [info script]] ..]]

# One thread by default: the detailed router's first iteration took 55 s
# of CPU on one thread and 182 s on three, where threads wait on the
# allocator.
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 1}]

if {![info exists env(FLOW_HOME)]} {
    puts stderr "run.tcl: FLOW_HOME is not set"
    exit 1
}

set command [list make -C $env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $root flow config.mk] \
    WORK_HOME=[file join $root build flow] \
    NUM_CORES=$cores {*}$argv]

if {[catch {exec {*}$command >@ stdout 2>@ stderr}]} {
    puts stderr "run.tcl: the flow stopped"
    exit 1
}
