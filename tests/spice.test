# ============================================================================
# spice.test  ngspice runs that stop early must fail
# ============================================================================

source [file join [file dirname [info script]] .. tcl spice.tcl]

set scratch [file join [::tcltest::temporaryDirectory] spice-[pid]]

set good {tiny pulse train
vsup vdd 0 0.6
vid vid 0 0
vy y 0 pulse(0 0.6 1u 1n 1n 4u 10u)
ry y 0 1k
.tran 0.1u 30u
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave_1.txt v(y) v(vid) v(vdd)
.endc
.end
}

test spice-run-1 {a good deck gives its table} -body {
    set tables [::asdm::spice::run [file join $scratch good] $good]
    set table [lindex $tables 0]
    list [llength $tables] [dict keys $table] [expr {[llength [dict get $table time]] > 100}]
} -result {1 {time v(y) v(vid) v(vdd)} 1}

test spice-run-2 {an unknown subcircuit fails} -body {
    ::asdm::spice::run [file join $scratch unknown] \
        [string map {{ry y 0 1k} {xdut y 0 nokit_cell}} $good]
} -returnCodes error -match glob -result {spice: ngspice*}

test spice-run-3 {a run that writes no waveform fails} -body {
    ::asdm::spice::run [file join $scratch silent] \
        [string map {{wrdata wave_1.txt v(y) v(vid) v(vdd)} {}} $good]
} -returnCodes error -match glob -result {*wrote no waveform file*}

test spice-run-4 {a stale waveform is never read} -body {
    set dir [file join $scratch stale]
    ::asdm::spice::run $dir $good
    ::asdm::spice::run $dir [string map {{wrdata wave_1.txt v(y) v(vid) v(vdd)} {}} $good]
} -returnCodes error -match glob -result {*wrote no waveform file*}


test spice-deck-1 {one transient and one record for each input level} -body {
    set deck [::asdm::spice::dc_deck header.spice cells.spice 0.55 0 9 21 {-0.01 0 0.01}]
    list [regexp -all {\ntran 0.1u } $deck] \
        [regexp -all {\nwrdata wave_[123].txt } $deck] \
        [regexp {alter @vid_src\[dc\] = -0.01\n} $deck] \
        [regexp {\.param freq_code=9 bal_code=21\n} $deck] \
        [regexp {\.temp 0\n\.param vdd=0.55\n} $deck] \
        [regexp -all {\ntran 0.1u 0.00012 0 1e-07\n} $deck] \
        [regexp -all {\ntran 0.1u 8e-05 0 1e-07\n} $deck]
} -result {3 3 1 1 1 2 1}

# A stand-in for ngspice that stops the first attempt as the kit's models do.
proc stopping_deck {max_step} {
    if {$max_step > 0.099e-6} {
        return "stopping run\n.control\necho Timestep too small at 1 us\n.endc\n.end\n"
    }
    return $::good
}

# reruns are reported to a file here, to be read back
set report_path [file join $scratch reruns.txt]
file mkdir $scratch
set ::asdm::spice::report [open $report_path w]

test spice-retry-1 {a timestep stop is run again with a smaller step} -body {
    set reruns 0
    set tables [::asdm::spice::run_retried [file join $scratch retry] stopping_deck reruns]
    flush $::asdm::spice::report
    set channel [open $report_path r]
    set text [read $channel]
    close $channel
    list [llength $tables] $reruns [regexp {cut to 9.7e-08 s} $text] \
        [file exists [file join $scratch retry attempt1.log]]
} -result {1 1 1 1}

test spice-retry-2 {any other failure is not run again} -body {
    set reruns 0
    ::asdm::spice::run_retried [file join $scratch other] \
        {apply {{max_step} {return "bad\nxdut y 0 nokit_cell\n.end\n"}}} reruns
} -returnCodes error -match glob -result {spice: ngspice*}

test spice-retry-3 {three stops are an error} -body {
    set reruns 0
    ::asdm::spice::run_retried [file join $scratch always] \
        {apply {{max_step} {return "stopping run\n.control\necho Timestep too small\n.endc\n.end\n"}}} reruns
} -returnCodes error -match glob -result {*imestep too small*}

close $::asdm::spice::report
set ::asdm::spice::report stderr
file delete -force $scratch
