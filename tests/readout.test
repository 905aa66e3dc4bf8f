# ============================================================================
# readout.test  windows, filter reference and lock points of the read-out
# ============================================================================

source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl readout.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case_file {name} {
    file join $::cases $name
}

# The cases use a short filter, W = 4 or 16, so that they are worked by hand.
proc with_filter {window ratio script} {
    set saved [list $::asdm::readout::window $::asdm::readout::ratio]
    set ::asdm::readout::window $window
    set ::asdm::readout::ratio $ratio
    set status [catch {uplevel 1 $script} result options]
    lassign $saved ::asdm::readout::window ::asdm::readout::ratio
    return -options $options $result
}

# ----------------------------------------------------------------------------
# Filter taps
# ----------------------------------------------------------------------------

test readout-taps-1 {the taps sum to K^3 and are symmetric} -body {
    set taps [::asdm::readout::taps 1024]
    list [llength $taps] [expr {[::tcl::mathop::+ {*}$taps] == 1024 ** 3}] \
        [expr {$taps eq [lreverse $taps]}] [lrange $taps 0 2]
} -result {3070 1 1 {1 3 6}}

# (1 + z^-1 + z^-2)^3 worked by hand
test readout-taps-2 {taps for K = 3} -body {
    ::asdm::readout::taps 3
} -result {1 3 6 7 6 3 1}

# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

# Clock edges at 1000 + 100*(n - 1) fs.  Window 0 holds edges -1 to 2, so
# the time from 700 to 1100 fs, and window 1 edges 3 to 6.  The pulse from
# 1050 to 1250 fs is sampled at edges 2 and 3, and the one from 1333 to
# 1400 fs ends on edge 5, which the simulator may sample either way.  It
# is counted high, and window 1 is listed as tied.
test readout-windows-1 {ones, high times and a tie} -body {
    with_filter 4 64 {
        ::asdm::readout::windows [::asdm::readout::read_edges \
            [case_file readout_pulses.edges]] 1000 100 3
    }
} -result {{1 2 0} {50 217 0} 1}

test readout-windows-2 {y high from the start misses the reset's two edges} -body {
    with_filter 4 64 {
        ::asdm::readout::windows [::asdm::readout::read_edges \
            [case_file readout_high.edges]] 1000 100 3
    }
} -result {{2 4 4} {400 400 400} {}}

# ----------------------------------------------------------------------------
# Samples against the reference
# ----------------------------------------------------------------------------

# W = 16 and R = 1024, so K = 64 and full scale 2^22.  With y high every
# window is full from window 1 on, and the sample clamps to 32767.  The
# second sample of the file is one LSB low.
test readout-compare-1 {an exact sample passes and a wrong one is counted} -body {
    with_filter 16 1024 {
        set result [::asdm::readout::compare \
            [::asdm::readout::read_samples [case_file readout_high.samples]] \
            [::asdm::readout::read_edges [case_file readout_high.edges]]]
    }
    list [dict get $result compared] [dict get $result differ] \
        [dict get $result first_difference] [dict get $result exact]
} -result {2 1 {clock edge 3120: 32766, expected 32767} {1.0 1.0}}

test readout-compare-2 {a strobe outside a window's first clock fails} -setup {
    set path [file join [::tcltest::temporaryDirectory] readout-[pid].samples]
    set channel [open $path w]
    puts $channel "# clock_period_fs 100\n# first_edge_fs 1000\n3105 32767 0"
    close $channel
} -body {
    with_filter 16 1024 {
        ::asdm::readout::compare [::asdm::readout::read_samples $path] \
            [::asdm::readout::read_edges [case_file readout_high.edges]]
    }
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*clock edge 3105, not in a window's first clock*}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

test readout-file-1 {a time that is not whole femtoseconds} -body {
    ::asdm::readout::read_edges [case_file readout_garbled.edges]
} -returnCodes error -match glob -result {*readout_garbled.edges line 3 is not*}

test readout-file-2 {edges running backwards} -body {
    ::asdm::readout::read_edges [case_file readout_backwards.edges]
} -returnCodes error -match glob -result {*readout_backwards.edges line 2 does not follow*}

test readout-file-3 {a samples file without its clock lines} -setup {
    set path [file join [::tcltest::temporaryDirectory] readout-[pid].samples]
    set channel [open $path w]
    puts $channel "3104 32767 0"
    close $channel
} -body {
    ::asdm::readout::read_samples $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*has no clock_period_fs line*}

# ----------------------------------------------------------------------------
# Band rms
# ----------------------------------------------------------------------------

# 250 samples at 250 S/s: a 10 Hz sine of 0.3 on an offset of 0.4 gives
# sqrt(0.16 + 0.045) in 30 Hz, and a 50 Hz sine adds nothing.
test readout-band-1 {offset and in-band tone count, an out-of-band tone does not} -body {
    set values {}
    for {set n 0} {$n < 250} {incr n} {
        lappend values [expr {0.4 + 0.3 * sin(2 * acos(-1) * 10 * $n / 250.0)
            + 0.2 * sin(2 * acos(-1) * 50 * $n / 250.0)}]
    }
    format %.6f [::asdm::readout::band_rms $values 250.0 30]
} -result [format %.6f [expr {sqrt(0.16 + 0.045)}]]

# ----------------------------------------------------------------------------
# Lock points
# ----------------------------------------------------------------------------

# The period of model_tt.par at FREQ 6, BAL 16 runs from 87.4 clocks of
# 244.140625 ns near zero input to 133.5 at +15 mV and 142.2 at -15 mV.
test readout-lock-1 {each lock point has a whole number of clocks} -body {
    set params [::asdm::model::parameters [case_file model_tt.par]]
    set period 244.140625e-9
    set points [::asdm::readout::lock_points $params 6 16 $period -0.015 0.015]
    set whole 1
    foreach point $points {
        lassign $point vin clocks
        if {abs([::asdm::readout::clocks $params 6 16 $vin $period] - $clocks) > 1e-9} {
            set whole 0
        }
    }
    list [llength $points] $whole \
        [expr {[lsort -real -index 0 $points] eq $points}]
} -result {101 1 1}
