#!/usr/bin/env tclsh
# ============================================================================
# run.tcl  the read-out through the stock OpenROAD flow
# ============================================================================
# Extra arguments go to make, for example a target or VERILOG_FILES=...

set root  [file normalize [file join [file dirname [info script]] ..]]
set cores [expr {[info exists env(NUM_CORES)] ? $env(NUM_CORES) : 2}]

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
