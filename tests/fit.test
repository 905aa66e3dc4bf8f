# ============================================================================
# fit.test  model parameter fit on block results with known answers
# ============================================================================

source [file join [file dirname [info script]] .. model fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ----------------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------------

# Iup = Im*(0.5 - 0.011*(BAL - 16)), Idown = Im*(0.505 + 0.0112*(BAL - 16)),
# Im = 0.4 nA*(27.2 + FREQ).  A FREQ-for-BAL slip or a sign slip shows.
proc source_tables {} {
    set unit 0.4e-9
    set bal {}
    foreach code {0 8 16 24 31} {
        set im [expr {$unit * 33.2}]
        dict set bal $code [list [expr {$im * (0.5 - 0.011 * ($code - 16))}] \
            [expr {$im * (0.505 + 0.0112 * ($code - 16))}]]
    }
    set freq {}
    foreach code {0 3 6 9 12 15} {
        set im [expr {$unit * (27.2 + $code)}]
        dict set freq $code [list [expr {$im * 0.5}] [expr {$im * 0.505}]]
    }
    return [list $bal $freq]
}

test fit-sources-1 {code laws come back} -body {
    set fit [::asdm::fit::sources {*}[source_tables]]
    list [near [dict get $fit freq_offset] 27.2 1e-9] \
        [near [dict get $fit up_center] [expr {0.4e-9 * 33.2 * 0.5}] 1e-20] \
        [near [dict get $fit up_step] [expr {-0.4e-9 * 33.2 * 0.011}] 1e-20] \
        [near [dict get $fit down_step] [expr {0.4e-9 * 33.2 * 0.0112}] 1e-20] \
        [near [dict get $fit residue] 0 1e-9]
} -result {1 1 1 1 1}

test fit-sources-2 {a FREQ law that falls fails} -body {
    lassign [source_tables] bal freq
    set reversed {}
    dict for {code pair} $freq {
        dict set reversed [expr {15 - $code}] $pair
    }
    ::asdm::fit::sources $bal $reversed
} -returnCodes error -match glob -result {*does not rise with FREQ*}

test fit-sources-3 {two BAL codes are too few} -body {
    lassign [source_tables] bal freq
    ::asdm::fit::sources [dict filter $bal key 0 8] $freq
} -returnCodes error -match glob -result {*2 BAL codes*}

# ----------------------------------------------------------------------------
# OTA
# ----------------------------------------------------------------------------

# Gm of 600 nS at FREQ 6 and 600*(30 + 15)/(30 + 6) nS at FREQ 15; the
# charge phase's output current 0.2 nA above the discharge phase's.
proc ota_tables {{gm 6e-7}} {
    set inputs {}
    set charging {}
    set discharging {}
    set high {}
    for {set k -15} {$k <= 15} {incr k} {
        set v [expr {1e-3 * $k}]
        set i [expr {-1e-10 + $gm * $v + 2e-7 * $v ** 3}]
        lappend inputs $v
        lappend charging [expr {$i + 1e-10}]
        lappend discharging [expr {$i - 1e-10}]
        lappend high [expr {$i * 45.0 / 36.0}]
    }
    return [list $inputs $charging $discharging $high]
}

test fit-ota-1 {transfer, shift and FREQ law come back} -body {
    set fit [::asdm::fit::ota {*}[ota_tables] 15]
    list [near [dict get $fit ota_g1] 6e-7 1e-13] [near [dict get $fit ota_i0] -1e-10 1e-16] \
        [near [dict get $fit ota_shift] 1e-10 1e-16] \
        [near [dict get $fit ota_freq_offset] 30 1e-6] \
        [near [dict get $fit v_range] 0.015 1e-12]
} -result {1 1 1 1 1}

test fit-ota-2 {swapped phases give the opposite shift} -body {
    lassign [ota_tables] inputs charging discharging high
    set fit [::asdm::fit::ota $inputs $discharging $charging $high 15]
    near [dict get $fit ota_shift] -1e-10 1e-16
} -result 1

test fit-ota-3 {an inverted OTA fails} -body {
    ::asdm::fit::ota {*}[ota_tables -6e-7] 15
} -returnCodes error -match glob -result {*not positive*}

test fit-ota-4 {a short sweep fails} -body {
    ::asdm::fit::ota {0 0.001} {0 1e-9} {0 1e-9} {0 1e-9} 15
} -returnCodes error -match glob -result {*too few for a cubic*}

# ----------------------------------------------------------------------------
# Charge per half period
# ----------------------------------------------------------------------------

# c3 = 200 fF at 0.6 V, tau_up = 200 ns, tau_down = 300 ns.
proc oscillator_run {up down} {
    set q [expr {200e-15 * 0.6 + $up * 200e-9 + $down * 300e-9}]
    return [dict create up $up down $down t_low [expr {$q / $up}] t_high [expr {$q / $down}]]
}

test fit-charge-1 {capacitance and both delays come back} -body {
    set runs [list [oscillator_run 12e-9 12e-9] [oscillator_run 18e-9 6e-9] \
        [oscillator_run 6e-9 18e-9] [oscillator_run 8.4e-9 8.4e-9]]
    set fit [::asdm::fit::charge 0.6 $runs]
    list [near [dict get $fit c3] 200e-15 1e-20] [near [dict get $fit tau_up] 200e-9 1e-13] \
        [near [dict get $fit tau_down] 300e-9 1e-13]
} -result {1 1 1}

test fit-charge-2 {runs at one total current cannot part the capacitance} -body {
    ::asdm::fit::charge 0.6 [list [oscillator_run 12e-9 12e-9] \
        [oscillator_run 18e-9 6e-9] [oscillator_run 6e-9 18e-9]]
} -returnCodes error -match glob -result {*do not fix unknown*}

test fit-charge-3 {a run without its half periods fails} -body {
    ::asdm::fit::charge 0.6 [list [dict create up 1e-8 down 1e-8 t_low 1e-5]]
} -returnCodes error -match glob -result {*has no t_high*}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

test fit-write-1 {a missing parameter fails} -body {
    ::asdm::fit::write_parameters [file join [::tcltest::temporaryDirectory] fit-[pid].par] \
        {corner tt} {}
} -returnCodes error -match glob -result {*no value for vdd_fit*}
