# ============================================================================
# spice.tcl  ngspice runs of the macro at DC inputs
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] figures.tcl]

namespace eval ::asdm::spice {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # Records long enough for two whole cycles after the first edge at the
    # slowest trim point.  The frequency falls as 1 - u*u with the input.
    variable record_zero  80e-6
    variable record_input 120e-6
    # where reruns are reported
    variable report stderr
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

# A deck of the macro at one supply, temperature and pair of codes, with
# one transient for each input level and the largest step given.  Every
# transient starts from its own operating point with p beside the trip
# point of the first inverter.
proc ::asdm::spice::dc_deck {header netlist vdd temp freq bal levels {max_step 0.1e-6}} {
    variable root
    variable record_zero
    variable record_input
    set runs {}
    set index 0
    foreach level $levels {
        incr index
        set record [expr {$level == 0 ? $record_zero : $record_input}]
        append runs \
            "alter @vid_src\[dc\] = $level\n" \
            "tran 0.1u [format %.9g $record] 0 [format %.9g $max_step]\n" \
            "wrdata wave_$index.txt v(y) v(vid) v(vdd)\n" \
            "destroy all\n"
    }
    return [string cat \
        "ASDM at FREQ $freq BAL $bal, $vdd V, $temp C\n" \
        ".include $header\n" \
        ".temp $temp\n" \
        ".param vdd=$vdd\n" \
        ".include $netlist\n" \
        ".param freq_code=$freq bal_code=$bal\n" \
        "vsup     vdd       0  {vdd}\n" \
        "vload    vdd_load  0  {vdd}\n" \
        "vid_src  vid       0  dc 0\n" \
        ".include [file join $root benches fixture.spice]\n" \
        ".ic v(xdut.p)=[format %.4g [expr {0.45 * $vdd}]]\n" \
        ".control\n" \
        "save v(y) v(vid) v(vdd)\n" \
        "set wr_singlescale\n" \
        "set wr_vecnames\n" \
        $runs \
        ".endc\n" \
        ".end\n"]
}

# Runs a deck in its own folder and returns its waveform tables, one for
# each wave_N.txt it writes.  A run that stops early is an error.
proc ::asdm::spice::run {dir deck} {
    file mkdir $dir
    write_file [file join $dir run.sp] $deck
    write_file [file join $dir .spiceinit] [init_text]
    foreach old [glob -nocomplain -directory $dir wave_*.txt] {
        file delete $old
    }
    set status [catch {
        exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"
    } message]
    set log_path [file join $dir run.log]
    set log ""
    if {[file readable $log_path]} {
        set channel [open $log_path r]
        set log [read $channel]
        close $channel
    }
    foreach pattern {{[Tt]imestep too small} {[Ee]rror[: ]} {aborted}} {
        if {[regexp -line ".*$pattern.*" $log line]} {
            error "spice: ngspice in $dir: [string trim $line]"
        }
    }
    if {$status} {
        error "spice: ngspice failed in $dir: $message"
    }
    set paths [lsort -dictionary [glob -nocomplain -directory $dir wave_*.txt]]
    if {[llength $paths] == 0} {
        error "spice: ngspice in $dir wrote no waveform file"
    }
    set tables {}
    foreach path $paths {
        lappend tables [::asdm::wave::read_table $path]
    }
    return $tables
}

# The kit's MOS models stop a transient of the macro now and then with a
# timestep too small at an edge of y, and which one moves with any change
# of the circuit or the step.  A run that stops so is made again with the
# largest step cut by 3% and then 15%, and the reruns are counted.  Any
# other failure, or a third stop, is an error.
proc ::asdm::spice::run_retried {dir make_deck rerun_count} {
    variable report
    upvar 1 $rerun_count reruns
    set attempts {0.1e-6 0.097e-6 0.085e-6}
    set attempt 0
    foreach max_step $attempts {
        incr attempt
        set status [catch {run $dir [{*}$make_deck $max_step]} result]
        if {!$status} {
            return $result
        }
        if {![string match {*imestep too small*} $result]
                || $max_step == [lindex $attempts end]} {
            error $result
        }
        set kept [file join $dir attempt$attempt.log]
        file rename -force [file join $dir run.log] $kept
        puts $report "spice: ngspice stopped early in $dir, rerun with the\
            largest step cut to [format %.3g [lindex $attempts $attempt]] s\
            (log kept as $kept)"
        incr reruns
    }
}

package provide asdm::spice 1.0
