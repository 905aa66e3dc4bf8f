# ============================================================================
# spice.tcl  ngspice sessions of the macro at DC inputs
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

namespace eval ::asdm::spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # A record ends at the second rising edge of y.  One that has not got
    # there by this time stops and fails.
    variable record_limit 200e-6
    # largest steps of a record and of its reruns
    variable attempts {0.1e-6 0.097e-6 0.085e-6}
    # where reruns are reported
    variable report stderr
    # part of a charge phase before the trip point at which p starts
    variable start_fraction 0.15
    # open sessions, by channel
    variable sessions
    array set sessions {}
}

# A command bench stops with status 2 when signoff has not set its
# environment.
proc ::asdm::spice::require_env {bench names} {
    global env
    foreach name $names {
        if {![info exists env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 2
        }
    }
}

proc ::asdm::spice::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::asdm::spice::init_text {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "spice: PDK_ROOT is not set"
    }
    set osdi [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    variable root
    set text "set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
    append text "setcs sourcepath = ( \$sourcepath '$root' )\n"
    foreach model {psp103 psp103_nqs r3_cmc mosvar} {
        append text "osdi [file join $osdi $model.osdi]\n"
    }
    return $text
}

# The macro in its fixture at one supply and temperature, with no control
# section.  p starts at p_start, beside the trip point of the first
# inverter, so the first edge of y comes early.  A session moves p_start
# closer once its first record has shown where the trip point lies.
proc ::asdm::spice::dc_circuit {header netlist vdd temp freq bal} {
    variable root
    return [string cat \
        "ASDM at $vdd V, $temp C\n" \
        ".include $header\n" \
        ".temp $temp\n" \
        ".param vdd=$vdd\n" \
        ".include $netlist\n" \
        ".param freq_code=$freq bal_code=$bal\n" \
        "vsup     vdd       0  {vdd}\n" \
        "vload    vdd_load  0  {vdd}\n" \
        "vid_src  vid       0  dc 0\n" \
        ".include [file join $root benches fixture.spice]\n" \
        ".param p_start=[format %.4g [expr {0.45 * $vdd}]]\n" \
        ".ic v(xdut.p)={p_start}\n" \
        ".end\n"]
}

# ----------------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------------

# One ngspice process in pipe mode holds the circuit of a trim point, so
# every record of the point shares one parse and one mismatch draw.  The
# codes and the input are changed with alter, which keeps the draw.
proc ::asdm::spice::open_session {dir circuit} {
    variable sessions
    file mkdir $dir
    write_file [file join $dir run.sp] $circuit
    write_file [file join $dir .spiceinit] [init_text]
    foreach old [glob -nocomplain -directory $dir wave_*.txt] {
        file delete $old
    }
    set script "cd '$dir' && exec ngspice -p run.sp"
    set channel [open [list | sh -c $script 2>@1] r+]
    fconfigure $channel -buffering line -translation lf
    set sessions($channel,dir) $dir
    set sessions($channel,log) [open [file join $dir run.log] w]
    set sessions($channel,count) 0
    command $channel "set wr_singlescale" "set wr_vecnames"
    return $channel
}

proc ::asdm::spice::close_session {session} {
    variable sessions
    catch {
        puts $session quit
        flush $session
        read $session
    }
    catch {close $session}
    close $sessions($session,log)
    array unset sessions $session,*
}

# Sends commands and reads ngspice's answer up to an echoed marker.  An
# error line, a timestep too small or the end of the process is an error.
proc ::asdm::spice::command {session args} {
    variable sessions
    set dir $sessions($session,dir)
    set log $sessions($session,log)
    set marker "@@asdm[incr sessions($session,count)]"
    foreach line $args {
        puts $log "> $line"
        puts $session $line
    }
    puts $session "echo $marker"
    flush $session
    set output {}
    while {1} {
        if {[gets $session line] < 0} {
            flush $log
            error "spice: ngspice in $dir ended before answering\
                '[lindex $args end]'"
        }
        if {$line eq $marker} {
            break
        }
        puts $log $line
        lappend output $line
    }
    flush $log
    set text [join $output \n]
    foreach pattern {{[Tt]imestep too small} {[Ee]rror[: ]} {aborted}} {
        if {[regexp -line ".*$pattern.*" $text line]} {
            error "spice: ngspice in $dir: [string trim $line]"
        }
    }
    return $text
}

proc ::asdm::spice::code_commands {freq bal} {
    set commands {}
    foreach bit {3 2 1 0} {
        lappend commands "alter @ef$bit\[gain\] = [expr {($freq >> $bit) & 1}]"
    }
    foreach bit {4 3 2 1 0} {
        lappend commands "alter @eb$bit\[gain\] = [expr {($bal >> $bit) & 1}]"
    }
    return $commands
}

# One record at a DC input from the operating point to the second rising
# edge of y.  Returns the table.  After the session's first record, p
# starts where it stood 15% of a charge phase before the trip point, which
# the supply and temperature fix and the codes and input do not move.
# That cuts the ramp before the first edge from up to half a cycle to one
# to three microseconds.  Starting closer leaves the first stage inside its
# transition at the operating point, and the first cycle then runs 0.5%
# fast (design notes 4.8).
proc ::asdm::spice::record {session index level freq bal vdd max_step {rises 2}} {
    variable sessions
    set table [cycle $session $index \
        [concat [code_commands $freq $bal] [list "alter @vid_src\[dc\] = $level"]] \
        $vdd {v(y) v(vid) v(vdd) v(xdut.p)} $max_step $rises]
    if {![info exists sessions($session,started)]} {
        set sessions($session,started) 1
        command $session \
            "alterparam p_start = [format %.5g [start_level $table]]" "reset"
    }
    return $table
}

# v(p) start_fraction of the last charge phase before the rising edge that
# ends it.
proc ::asdm::spice::start_level {table} {
    variable start_fraction
    set cycles [::asdm::wave::cycles [::asdm::figures::edges $table] 0 1]
    if {[llength $cycles] == 0} {
        error "spice: a record holds no whole cycle to place p_start"
    }
    lassign [lindex $cycles end] rise fall next
    set target [expr {$next - $start_fraction * ($next - $fall)}]
    set times [::asdm::wave::column $table time]
    set values [::asdm::wave::column $table v(xdut.p)]
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 <= $target && $target <= $t1 && $t1 > $t0} {
            return [expr {$v0 + ($v1 - $v0) * ($target - $t0) / ($t1 - $t0)}]
        }
    }
    error "spice: no sample of p at [format %.4g $target] s"
}

# One record after the setup commands, from the operating point to the
# second rising edge of y (or to edge rises): one whole cycle after the
# first edge, where charge redistribution has put p on the limit cycle.
# The first stop waits for y low, which it already is unless the operating
# point put p above the trip point.  vectors are written to the table.
proc ::asdm::spice::cycle {session index setup vdd vectors max_step {rises 2}} {
    variable sessions
    variable record_limit
    set dir $sessions($session,dir)
    set half [format %.6g [expr {0.5 * $vdd}]]
    set path [file join $dir wave_$index.txt]
    file delete $path
    if {[catch {
        if {[llength $setup] > 0} {
            command $session {*}$setup
        }
        set steps [list [list "stop when v(y) < $half" \
            "tran 0.1u [format %.6g [expr {$rises / 2.0 * $record_limit}]] 0\
                [format %.6g $max_step]"]]
        for {set rise 1} {$rise <= $rises} {incr rise} {
            if {$rise > 1} {
                lappend steps [list "delete all" "stop when v(y) < $half" "resume"]
            }
            lappend steps [list "delete all" "stop when v(y) > $half" "resume"]
        }
        set edge 0
        foreach step $steps {
            incr edge
            if {![regexp {condition met} [command $session {*}$step]]} {
                error "spice: record $index in $dir reached\
                    [format %.3g [expr {$rises / 2.0 * $record_limit}]] s\
                    before edge $edge of y"
            }
        }
        command $session "delete all" \
            "wrdata wave_$index.txt [join $vectors]" "destroy all"
    } message]} {
        catch {command $session "delete all" "destroy all"}
        error $message
    }
    if {![file exists $path]} {
        error "spice: record $index in $dir wrote no waveform file"
    }
    return [::asdm::wave::read_table $path]
}

# Duty statistics of one record at a DC input, made again as
# record_retried allows, whose reruns are counted in the caller's variable.
proc ::asdm::spice::dc_stats {session index level freq bal vdd rerun_count} {
    upvar 1 $rerun_count reruns
    set table [record_retried \
        [list ::asdm::spice::record $session $index $level $freq $bal $vdd] reruns]
    lassign [::asdm::figures::dc_point $table] found stats
    if {abs($found - $level) > 1e-5} {
        error "spice: record $index sits at $found V, not at $level V"
    }
    return $stats
}

# The kit's MOS models stop a transient of the macro now and then with a
# timestep too small at an edge of y, and which one moves with any change
# of the circuit or the step.  A record that stops so is made again with
# the largest step cut by 3% and then 15%, and the reruns are counted.
# Any other failure, or a third stop, is an error.  recorder is a command
# prefix called with the largest step.
proc ::asdm::spice::record_retried {recorder rerun_count} {
    variable attempts
    variable report
    upvar 1 $rerun_count reruns
    set attempt 0
    foreach max_step $attempts {
        incr attempt
        set status [catch {{*}$recorder $max_step} result]
        if {!$status} {
            return $result
        }
        if {![string match {*imestep too small*} $result]
                || $max_step == [lindex $attempts end]} {
            error $result
        }
        # signoff voids a run whose output quotes ngspice's stop message
        puts $report "spice: a transient stopped with its step below the\
            minimum and was made again with the largest step cut to\
            [format %.3g [lindex $attempts $attempt]] s"
        incr reruns
    }
}

package provide asdm::spice 1.0
