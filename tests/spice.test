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

file delete -force $scratch

test spice-deck-1 {one transient and one record for each input level} -body {
    set deck [::asdm::spice::dc_deck header.spice cells.spice 0.55 0 9 21 {-0.01 0 0.01}]
    list [regexp -all {\ntran 0.1u } $deck] \
        [regexp -all {\nwrdata wave_[123].txt } $deck] \
        [regexp {alter @vid_src\[dc\] = -0.01\n} $deck] \
        [regexp {\.param freq_code=9 bal_code=21\n} $deck] \
        [regexp {\.temp 0\n\.param vdd=0.55\n} $deck]
} -result {3 3 1 1 1}
