# ============================================================================
# spice.test  ngspice sessions and records of the macro
# ============================================================================

source [file join [file dirname [info script]] .. tcl spice.tcl]

set scratch [file join [::tcltest::temporaryDirectory] spice-[pid]]

# A pulse train on y beside the sources that a record alters.
set good {tiny pulse train
vsup vdd 0 0.6
vid_src vid 0 dc 0
vy y 0 pulse(0 0.6 1u 1n 1n 4u 10u)
ry y 0 1k
.subckt lag y
rlag y p 1meg
clag p 0 1p
.ends
xdut y lag
.param p_start=0.1
.ic v(xdut.p)={p_start}
ef3 f3 0 vdd 0 0
ef2 f2 0 vdd 0 0
ef1 f1 0 vdd 0 0
ef0 f0 0 vdd 0 0
eb4 b4 0 vdd 0 0
eb3 b3 0 vdd 0 0
eb2 b2 0 vdd 0 0
eb1 b1 0 vdd 0 0
eb0 b0 0 vdd 0 0
.end
}

proc session_record {name circuit {level 0.01}} {
    set session [::asdm::spice::open_session [file join $::scratch $name] $circuit]
    try {
        return [::asdm::spice::record $session 1 $level 9 21 0.6 0.1e-6]
    } finally {
        ::asdm::spice::close_session $session
    }
}

test spice-session-1 {a record holds one whole cycle after the first edge} -body {
    set table [session_record good $good]
    set edges [::asdm::figures::edges $table]
    list [dict keys $table] [llength [dict get $edges rise]] \
        [llength [dict get $edges fall]] \
        [format %.3f [expr {1e6 * [lindex [dict get $table time] end]}]] \
        [expr {[lindex [dict get $table v(vid)] end]}]
} -result {{time v(y) v(vid) v(vdd) v(xdut.p)} 2 1 11.001 0.01}

test spice-session-2 {an unknown subcircuit fails} -body {
    session_record unknown [string map {{ry y 0 1k} {xdut y 0 nokit_cell}} $good]
} -returnCodes error -match glob -result {spice: ngspice*}

test spice-session-3 {y that never rises again fails} -body {
    set ::asdm::spice::record_limit 30e-6
    try {
        session_record flat [string map {{pulse(0 0.6 1u 1n 1n 4u 10u)} {pulse(0 0.6 1u 1n 1n 100u 200u)}} $good]
    } finally {
        set ::asdm::spice::record_limit 200e-6
    }
} -returnCodes error -match glob -result {*reached 3e-05 s before edge 3 of y*}

test spice-session-4 {a stale waveform is never read} -body {
    set dir [file join $scratch stale]
    file mkdir $dir
    ::asdm::spice::write_file [file join $dir wave_1.txt] "time v(y)\n0 0\n"
    catch {session_record stale [string map {{ry y 0 1k} {xdut y 0 nokit_cell}} $good]}
    file exists [file join $dir wave_1.txt]
} -result 0

test spice-session-5 {a session records again after a failed record} -body {
    set session [::asdm::spice::open_session [file join $scratch again] $good]
    try {
        set ::asdm::spice::record_limit 5e-6
        set failed [catch {::asdm::spice::record $session 1 0 9 21 0.6 0.1e-6}]
        set ::asdm::spice::record_limit 200e-6
        set table [::asdm::spice::record $session 2 0 9 21 0.6 0.1e-6]
        list $failed [llength [dict get [::asdm::figures::edges $table] rise]]
    } finally {
        set ::asdm::spice::record_limit 200e-6
        ::asdm::spice::close_session $session
    }
} -result {1 2}

# p ramps from 0.1 V at the falling edge (20 us) to 0.3 V at the rising
# edge (30 us), so 15% of that phase before the edge it stands at 0.27 V.
test spice-start-1 {p starts 15% of a charge phase before the trip} -body {
    set table [dict create \
        time    {0 10e-6 10.001e-6 20e-6 20.001e-6 30e-6 30.001e-6 31e-6} \
        v(y)    {0 0 0.6 0.6 0 0 0.6 0.6} \
        v(vdd)  {0.6 0.6 0.6 0.6 0.6 0.6 0.6 0.6} \
        v(xdut.p) {0.2 0.3 0.4 0.3 0.1 0.3 0.4 0.38}]
    format %.4f [::asdm::spice::start_level $table]
} -result 0.2700

test spice-start-2 {a record without a whole cycle cannot place p} -body {
    ::asdm::spice::start_level [dict create time {0 1e-6 2e-6} v(y) {0 0.6 0.6} \
        v(vdd) {0.6 0.6 0.6} v(xdut.p) {0.2 0.3 0.3}]
} -returnCodes error -match glob -result {*no whole cycle*}

test spice-codes-1 {codes go to the trim pins bit by bit} -body {
    lmap command [::asdm::spice::code_commands 9 21] {lindex $command end}
} -result {1 0 0 1 1 0 1 0 1}

test spice-circuit-1 {the circuit holds the run's supply, temperature and codes} -body {
    set circuit [::asdm::spice::dc_circuit header.spice cells.spice 0.55 0 9 21]
    list [regexp {\.temp 0\n\.param vdd=0.55\n} $circuit] \
        [regexp {\.param freq_code=9 bal_code=21\n} $circuit] \
        [regexp {\.param p_start=0.2475\n\.ic v\(xdut\.p\)=\{p_start\}\n} $circuit] \
        [regexp {\.control} $circuit]
} -result {1 1 1 0}

# A stand-in recorder that stops the first attempt as the kit's models do.
proc stopping_record {max_step} {
    if {$max_step > 0.099e-6} {
        error "spice: ngspice in here: Timestep too small at 1 us"
    }
    return [list table $max_step]
}

# reruns are reported to a file here, to be read back
set report_path [file join $scratch reruns.txt]
file mkdir $scratch
set ::asdm::spice::report [open $report_path w]

test spice-retry-1 {a timestep stop is run again with a smaller step} -body {
    set reruns 0
    set result [::asdm::spice::record_retried stopping_record reruns]
    flush $::asdm::spice::report
    set channel [open $report_path r]
    set text [read $channel]
    close $channel
    list $result $reruns [regexp {cut to 9.7e-08 s} $text] \
        [regexp {imestep too small} $text]
} -result {{table 0.097e-6} 1 1 0}

test spice-retry-2 {any other failure is not run again} -body {
    set reruns 0
    list [catch {::asdm::spice::record_retried \
        {apply {{max_step} {incr ::calls; error "spice: ngspice in here: Error: nokit"}}} \
        reruns} message] $message $reruns
} -setup {set ::calls 0} -result {1 {spice: ngspice in here: Error: nokit} 0}

test spice-retry-3 {three stops are an error} -body {
    set reruns 0
    ::asdm::spice::record_retried \
        {apply {{max_step} {error "spice: Timestep too small"}}} reruns
} -returnCodes error -match glob -result {*imestep too small*}

close $::asdm::spice::report
set ::asdm::spice::report stderr
file delete -force $scratch
