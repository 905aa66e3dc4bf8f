#!/usr/bin/env tclsh
# ============================================================================
# readout_flow.tcl  read-out through the stock flow, then its figures
# ============================================================================
# Options: --work DIR (the flow's WORK_HOME; default $SIGNOFF_DIR/flow, or
# build/flow outside signoff) and --clocks MHZ,... (default 4.096).

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]

set design    asdm_readout
set platform  ihp-sg13g2
set reference 4.096

proc fail {message} {
    puts stderr "readout_flow: $message"
    exit 1
}

proc need {path} {
    if {![file exists $path]} { fail "missing $path" }
    return $path
}

# Runs a command with its output in a log, and stops on a failure.
proc run {log args} {
    if {[catch {exec {*}$args > $log 2>@1} message]} {
        catch {puts stderr [exec tail -n 30 $log]}
        fail "[file tail [lindex $args 0]] stopped, see $log"
    }
}

# The figures that a tool printed as 'name = number', all of them needed.
proc figures {log names} {
    set text [read [set channel [open $log]]][close $channel]
    set found {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)$" $text -> value]
                || ![string is double -strict $value]} {
            fail "no figure $name in $log"
        }
        dict set found $name $value
    }
    return $found
}

# ----------------------------------------------------------------------------
# Options
# ----------------------------------------------------------------------------
set work   [expr {[info exists env(SIGNOFF_DIR)] \
    ? [file join $env(SIGNOFF_DIR) flow] : [file join $root build flow]}]
set clocks [list $reference]

foreach {option value} $argv {
    switch -- $option {
        --work   { set work [file normalize $value] }
        --clocks { set clocks [split $value ,] }
        default  { fail "unknown option $option" }
    }
}
if {$reference ni $clocks} { fail "--clocks must hold $reference" }

foreach tool {openroad iverilog vvp klayout} {
    if {[auto_execok $tool] eq ""} { fail "no $tool on the path" }
}
foreach name {FLOW_HOME PDK_ROOT PYTHON_EXE} {
    if {![info exists env($name)]} { fail "$name is not set" }
}

file mkdir $work
set results [file join $work results $platform $design base]
set logs    [file join $work logs $platform $design base]
set reports [file join $work reports $platform $design base]
set sdc     [file join $root rtl asdm_readout.sdc]
set libs    [file join $env(FLOW_HOME) platforms $platform lib]
set cells   [file join $env(PDK_ROOT) $platform libs.ref sg13g2_stdcell verilog]

# The switching activity is simulated, not set.  The routed netlist runs
# in Icarus (readout_flow_tb.sv), and its VCD gives every pin's activity
# but those of clk's own tree, which follow the clock's waveform.
puts stderr "readout_flow: switching activity is simulated, not set: the routed\
    netlist runs in Icarus from a stream of duty 0.5 at 50 kHz against 4.096 MHz\
    over one output period after three, and other clocks scale every time of\
    that run. Clock pins of clk take the SDC's waveform. area_um2 is the core\
    area, inside the supply ring."

# ----------------------------------------------------------------------------
# Stock flow
# ----------------------------------------------------------------------------
run [file join $work flow.log] tclsh [file join $root flow run.tcl] WORK_HOME=$work

foreach file {6_final.odb 6_final.spef 6_final.gds 6_final.v} {
    need [file join $results $file]
}

# ----------------------------------------------------------------------------
# Detailed router's count
# ----------------------------------------------------------------------------
set text [read [set channel [open [need [file join $logs 5_2_route.log]]]]][close $channel]
if {![string match "*DRT-0198*" $text]} { fail "detailed routing did not complete" }
set text [read [set channel [open [need [file join $reports 5_route_drc.rpt]]]]][close $channel]
set router_violations [regexp -all -line {^\s*violation type:} $text]

# ----------------------------------------------------------------------------
# KLayout's deck on the final GDS
# ----------------------------------------------------------------------------
# Density is left out, because the block is placed inside the core whose
# own fill sets it.  The extra rule set is left out too, because it took
# 263 s of CPU on this block against 102 s for the main deck.
set drc [file join $work drc]
file delete -force $drc
file mkdir $drc
set deck [file join $env(PDK_ROOT) $platform libs.tech klayout tech drc run_drc.py]
catch {exec $env(PYTHON_EXE) $deck --path=[file join $results 6_final.gds] \
    --topcell=$design --run_dir=$drc --mp=1 --density_thr=1 --no_density \
    --disable_extra_rules \
    > [file join $drc run_drc.log] 2>@1}
set databases [glob -nocomplain -directory $drc *.lyrdb]
if {![llength $databases]} { fail "KLayout wrote no report, see $drc/run_drc.log" }
set klayout_violations 0
foreach database $databases {
    set text [read [set channel [open $database]]][close $channel]
    if {![string match "*</report-database>*" $text]} { fail "unfinished report $database" }
    incr klayout_violations [regexp -all {<item>} $text]
}

# ----------------------------------------------------------------------------
# Timing at each Liberty corner, alone
# ----------------------------------------------------------------------------
set env(READOUT_RESULTS) $results
set env(READOUT_SDC)     $sdc

set timing_names {unclocked_registers setup_slack_ns hold_slack_ns antenna_violations
    core_area_um2 die_area_um2 full_clock_flops}
foreach {corner lib} {slow sg13g2_stdcell_slow_1p08V_125C.lib fast sg13g2_stdcell_fast_1p32V_m40C.lib} {
    set env(READOUT_LIB) [need [file join $libs $lib]]
    set log [file join $work timing_$corner.log]
    run $log openroad -no_init -threads 1 -exit [file join $root flow timing.tcl]
    set timing($corner) [figures $log $timing_names]
    if {[dict get $timing($corner) unclocked_registers] != 0} {
        fail "registers without a clock at $corner, see $log"
    }
}

# ----------------------------------------------------------------------------
# Activity of the routed netlist and of the RTL
# ----------------------------------------------------------------------------
set bench [file join $root benches readout_flow_tb.sv]
set sim [file join $work activity]
file mkdir $sim
run [file join $sim netlist.log] iverilog -g2012 -s readout_flow_tb -o [file join $sim netlist.vvp] \
    $bench [file join $results 6_final.v] \
    [file join $cells sg13g2_udp.v] [file join $cells sg13g2_stdcell.v]
run [file join $sim rtl.log] iverilog -g2012 -s readout_flow_tb -o [file join $sim rtl.vvp] \
    $bench {*}[lsort [glob [file join $root rtl *.sv]]]

# The netlist runs with zero delay, so where a gated clock takes a
# full-rate register the run can race (the period came one clock short in
# one layout).  Its activity is used as long as it gives valid samples, and
# a difference from the RTL is noted.
proc samples {log} {
    set text [read [set channel [open $log]]][close $channel]
    set lines [regexp -all -inline -line {^sample = .*$} $text]
    if {![llength $lines] || [string match "*x*" [join $lines]]} {
        fail "no valid sample in $log"
    }
    return $lines
}

set power {}
foreach mhz $clocks {
    set folder [file join $sim $mhz]
    file mkdir $folder
    cd $folder
    run netlist.log vvp -n ../netlist.vvp +clock_mhz=$mhz
    file rename -force activity.vcd netlist.vcd
    if {$mhz == $reference} {
        run rtl.log vvp -n ../rtl.vvp +clock_mhz=$mhz
        file delete activity.vcd
        set netlist [samples netlist.log]
        if {$netlist ne [samples rtl.log]} {
            puts stderr "readout_flow: note: the zero-delay netlist run differs from the RTL's:\
                [join $netlist {; }] against [join [samples rtl.log] {; }]"
        }
    } else {
        samples netlist.log
    }
    cd $root

    set env(READOUT_LIB)       [need [file join $libs sg13g2_stdcell_typ_1p20V_25C.lib]]
    set env(READOUT_CLOCK_MHZ) $mhz
    set env(READOUT_VCD)       [file join $folder netlist.vcd]
    set env(READOUT_REPORT)    [file join $folder power.rpt]
    run [file join $folder power.log] openroad -no_init -threads 1 -exit [file join $root flow power.tcl]
    set text [read [set channel [open [need $env(READOUT_REPORT)]]]][close $channel]
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> watts]
            || ![string is double -strict $watts]} {
        fail "no total in $env(READOUT_REPORT)"
    }
    dict set power $mhz [expr {$watts * 1e6}]
    file delete $env(READOUT_VCD)
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
set antenna_violations [dict get $timing(slow) antenna_violations]
foreach corner {slow fast} {
    puts "setup_slack_${corner}_ns = [dict get $timing($corner) setup_slack_ns]"
    puts "hold_slack_${corner}_ns = [dict get $timing($corner) hold_slack_ns]"
}
puts "router_violations = $router_violations"
puts "antenna_violations = $antenna_violations"
puts "klayout_violations = $klayout_violations"
puts "violations = [expr {$router_violations + $antenna_violations + $klayout_violations}]"
puts "area_um2 = [dict get $timing(slow) core_area_um2]"
puts "die_area_um2 = [dict get $timing(slow) die_area_um2]"
puts "full_clock_flops = [dict get $timing(slow) full_clock_flops]"
puts "power_uw = [format %.4f [dict get $power $reference]]"
foreach mhz $clocks {
    if {$mhz != $reference} {
        puts "power_[string map {. _} $mhz]mhz_uw = [format %.4f [dict get $power $mhz]]"
    }
}
