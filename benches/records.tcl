#!/usr/bin/env tclsh
# ============================================================================
# records.tcl  one-cycle records against longer records
# ============================================================================

set here [file dirname [info script]]
source [file join $here .. tcl spice.tcl]

::asdm::spice::require_env records \
    {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP}
set vdd $env(SIGNOFF_VDD)
set rerun_count 0

# ----------------------------------------------------------------------------
# Records of a session
# ----------------------------------------------------------------------------

# A record at FREQ 6, BAL 16 to the sixth rising edge of y.
proc long_record {session index level max_step} {
    global vdd
    return [::asdm::spice::record $session $index $level 6 16 $vdd $max_step 6]
}

# The session's first record places p_start, as the first record of a
# trim point does, so each long record starts as the trim's records do
# and holds their one cycle and the four whole cycles from its first edge.
proc session_records {} {
    global env vdd rerun_count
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
    return [::asdm::figures::records $tables]
}

# ----------------------------------------------------------------------------
# Records of a plain deck
# ----------------------------------------------------------------------------

# The deck as the sign-off runs it, with its records carried on to the
# sixth rising edge of y.  Its own start and stop levels are kept.
proc plain_deck {path} {
    global env here
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set root [file normalize [file join $here ..]]
    set lines [split $text \n]
    set body [join [lrange $lines 1 end] \n]

    # the records' control section, inlined so that it can be edited
    set records_path [file join $root benches dc_records.spice]
    set channel [open $records_path r]
    set records [read $channel]
    close $channel
    if {[regsub {(?n)^\.include benches/dc_records\.spice$} $body \
            [string map {\\ \\\\ & \\&} $records] body] != 1} {
        error "$path does not include benches/dc_records.spice"
    }

    foreach {pattern replacement what} {
        {(?n)^let rises = 1$}                    {let rises = 5}             "let rises = 1"
        {(?n)^(\s*)tran 0\.1u 200u 0 0\.1u$}     {\1tran 0.1u 400u 0 0.1u}  "tran 0.1u 200u 0 0.1u"
    } {
        if {[regsub -all $pattern $body $replacement body] == 0} {
            error "$path holds no line '$what'"
        }
    }
    set count [regsub -all {(?n)^\.include benches/fixture\.spice$} $body \
        ".include [file join $root benches fixture.spice]" body]
    if {$count != 1} {
        error "$path includes benches/fixture.spice $count times, not once"
    }
    return [string cat [lindex $lines 0] \n \
        ".include $env(SIGNOFF_HEADER)\n" \
        ".temp $env(SIGNOFF_TEMP)\n" \
        ".param vdd=$env(SIGNOFF_VDD)\n" \
        ".include $env(SIGNOFF_NETLIST)\n" \
        $body]
}

# The first whole cycle of each record against the four after it.
proc plain_records {path} {
    global env
    set dir [file join $env(SIGNOFF_DIR) plain]
    file mkdir $dir
    foreach old [glob -nocomplain -directory $dir wave_*.txt] {
        file delete $old
    }
    set deck [plain_deck $path]
    ::asdm::spice::write_file [file join $dir run.sp] $deck
    ::asdm::spice::write_file [file join $dir .spiceinit] [::asdm::spice::init_text]
    if {[catch {exec sh -c "cd '$dir' && exec ngspice -b run.sp > run.log 2>&1"} message]} {
        error "ngspice stopped on [file tail $path] in $dir: $message"
    }
    set channel [open [file join $dir run.log] r]
    set log [read $channel]
    close $channel
    if {[regexp -line {.*([Tt]imestep too small|[Ee]rror[: ]).*} $log line]} {
        error "ngspice in $dir: [string trim $line]"
    }
    set paths [lsort [glob -nocomplain -directory $dir wave_*.txt]]
    if {![regexp -line {^set levels = \(([^)]*)\)$} $deck -> levels]} {
        error "[file tail $path] sets no levels"
    }
    set expected [llength $levels]
    if {[llength $paths] != $expected || $expected == 0} {
        error "[file tail $path] wrote [llength $paths] of its $expected\
            waveform files in $dir"
    }
    set figures [dict create]
    set freq_error 0.0
    set duty_error 0.0
    set first_points {}
    set settled_points {}
    foreach wave $paths {
        set table [::asdm::wave::read_table $wave]
        set edges [::asdm::figures::edges $table]
        set rises [dict get $edges rise]
        if {[llength $rises] < 6} {
            error "[file tail $wave] holds [llength $rises] rising edges, too few\
                for five cycles"
        }
        set first [::asdm::wave::stats [::asdm::wave::cycles $edges \
            [lindex $rises 0] [lindex $rises 1]]]
        set settled [::asdm::wave::stats [::asdm::wave::cycles $edges \
            [lindex $rises 1] [lindex $rises 5]]]
        set level [lindex [::asdm::wave::column $table v(vid)] 0]
        set name [expr {$level < -1e-6 ? "neg" : $level > 1e-6 ? "pos" : "zero"}]
        lappend first_points [list $level $first]
        lappend settled_points [list $level $settled]
        set freq_pct [expr {100.0 * ([dict get $first freq] / [dict get $settled freq] - 1.0)}]
        set duty_diff [expr {[dict get $first duty] - [dict get $settled duty]}]
        dict set figures plain_duty_first_$name [dict get $first duty]
        dict set figures plain_duty_settled_$name [dict get $settled duty]
        dict set figures plain_freq_error_pct_$name $freq_pct
        set freq_error [::asdm::wave::worst $freq_error $freq_pct]
        set duty_error [::asdm::wave::worst $duty_error $duty_diff]
    }
    dict set figures plain_freq_error_pct $freq_error
    dict set figures plain_duty_error $duty_error
    dict set figures plain_slope_error_pct [expr {100.0 * \
        ([::asdm::figures::slope_of $first_points] \
        / [::asdm::figures::slope_of $settled_points] - 1.0)}]
    return $figures
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
if {[catch {
    switch -- [lindex $argv 0] {
        "" {
            set figures [session_records]
        }
        plain {
            if {[llength $argv] != 2} {
                error "usage: records.tcl ?plain DECK?"
            }
            set figures [plain_records [lindex $argv 1]]
        }
        default {
            error "usage: records.tcl ?plain DECK?"
        }
    }
} message]} {
    puts stderr "records: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.5g" $name $value]
}
