# ============================================================================
# wave.test  duty and period extraction on known pulse trains
# ============================================================================

source [file join [file dirname [info script]] .. tcl wave.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

# 0.3 duty at 50 kHz, each phase 10 ns longer for its edge.  A factor of 2
# or swapped edges gives 0.7, 25 or 100 kHz.
test wave-stats-1 {duty and frequency of a known train} -body {
    set table [::synthetic::table {{200e-6 0.0 0.6 6e-6 14e-6}}]
    set edges [::asdm::wave::crossings [dict get $table time] [dict get $table v(y)] 0.3]
    set stats [::asdm::wave::stats [::asdm::wave::cycles $edges 0 1]]
    list [format %.5f [dict get $stats duty]] \
        [format %.3f [expr {1e-3 * [dict get $stats freq]}]] \
        [format %.3f [expr {1e6 * [dict get $stats t_high]}]] \
        [format %.3f [expr {1e6 * [dict get $stats t_low]}]] \
        [dict get $stats count]
} -result {0.30020 49.950 6.010 14.010 9}

test wave-stats-2 {offset-free frequency equals the plain one at half duty} -body {
    set table [::synthetic::table {{200e-6 0.0 0.6 10e-6 10e-6}}]
    set edges [::asdm::wave::crossings [dict get $table time] [dict get $table v(y)] 0.3]
    set stats [::asdm::wave::stats [::asdm::wave::cycles $edges 0 1]]
    expr {abs([dict get $stats freq_balanced] - [dict get $stats freq]) < 1.0}
} -result 1

test wave-crossings-1 {interpolated crossing times} -body {
    set edges [::asdm::wave::crossings {0 1 2 3} {0 1 1 0} 0.25]
    list [dict get $edges rise] [dict get $edges fall]
} -result {0.25 2.75}

test wave-average-1 {trapezoidal average of a ramp} -body {
    ::asdm::wave::average {0 1 2} {0 1 2} 0.5 1.5
} -result 1.0

test wave-average-2 {window outside the record fails} -body {
    ::asdm::wave::average {0 1 2} {0 1 2} 0.5 3.0
} -returnCodes error -match glob -result {*outside the record*}

test wave-worst-1 {larger magnitude, first order} -body {
    ::asdm::wave::worst 0.4 -1.2
} -result -1.2

test wave-worst-2 {larger magnitude, second order} -body {
    ::asdm::wave::worst -1.2 0.4
} -result -1.2

test wave-window-1 {too few edges after an event fails} -body {
    set edges [dict create rise {1 2 3} fall {1.5 2.5}]
    ::asdm::wave::window $edges 0 2 4
} -returnCodes error -match glob -result {*need 7*}

# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------
set scratch [file join [::tcltest::temporaryDirectory] wave-[pid]]
file mkdir $scratch

test wave-read-1 {missing file fails} -body {
    ::asdm::wave::read_table [file join $scratch none.txt]
} -returnCodes error -match glob -result {*no waveform file*}

test wave-read-2 {garbled number fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel " time v(y)\n 0 0\n 1e-6 0.6\n 2e-6 nan"
    close $channel
    ::asdm::wave::read_table $path
} -returnCodes error -match glob -result {*not a number*}

test wave-read-3 {cut-off line fails} -body {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel " time v(y)\n 0 0\n 1e-6 0.6\n 2e-6"
    close $channel
    ::asdm::wave::read_table $path
} -returnCodes error -match glob -result {*has 1 fields*}

test wave-read-4 {round trip of a written table} -body {
    set path [file join $scratch good.txt]
    ::synthetic::write_wrdata $path [::synthetic::table {{100e-6 0.0 0.6 10e-6 10e-6}}]
    set table [::asdm::wave::read_table $path]
    dict keys $table
} -result {time v(y) v(vid) v(vdd) i(vsup)}

file delete -force $scratch
