# ============================================================================
# sndr.test  framing and sine-fit SNDR on known tones and trains
# ============================================================================

source [file join [file dirname [info script]] .. tcl sndr.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# ----------------------------------------------------------------------------
# Test signals
# ----------------------------------------------------------------------------

# Rows of a case file, comment and blank lines left out.
proc case_rows {name} {
    set channel [open [file join $::cases $name] r]
    set rows {}
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    return $rows
}

proc tone_case {name} {
    foreach row [case_rows sndr_tones.txt] {
        if {[lindex $row 0] eq $name} {
            lassign $row name amplitude harmonic_hz harmonic sigma noise_power tolerance
            return [dict create amplitude $amplitude harmonic_hz $harmonic_hz \
                harmonic $harmonic sigma $sigma noise_power $noise_power \
                tolerance $tolerance seeds [lrange $row 7 end]]
        }
    }
    error "no tone case $name"
}

proc train_case {} {
    set result {}
    foreach row [case_rows sndr_train.txt] {
        dict set result {*}$row
    }
    return $result
}

# Box-Muller on Tcl's own generator, seeded per record
proc gaussian {} {
    expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}
}

proc sine {amplitude frequency phase {count 2000} {rate 1000.0} {offset 0.0}} {
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {$offset + $amplitude \
            * sin(2.0 * acos(-1.0) * $frequency * $n / $rate + $phase)}]
    }
    return $samples
}

proc tone {case seed} {
    dict with case {
        expr {srand($seed)}
        set samples {}
        for {set n 0} {$n < 2000} {incr n} {
            set t [expr {$n / 1000.0}]
            lappend samples [expr {0.5 \
                + $amplitude * sin(2.0 * acos(-1.0) * 10.0 * $t + 0.3) \
                + $harmonic * sin(2.0 * acos(-1.0) * $harmonic_hz * $t + 1.1) \
                + $sigma * [gaussian]}]
        }
    }
    return $samples
}

# Expected SNDR of a tone case, white noise spreading over N/2 bins.  The
# fit takes the tone's own bin out of the noise, so 59 of the 60 bins from
# 0.5 Hz to 30 Hz keep it.
proc expected_db {case {bins 60} {count 2000}} {
    dict with case {
        set residue [expr {$sigma ** 2 * ($bins - 1) / ($count / 2.0) + $noise_power}]
        if {$harmonic_hz >= 0.5 && $harmonic_hz <= 30} {
            set residue [expr {$residue + $harmonic ** 2 / 2.0}]
        }
        return [expr {10.0 * log10($amplitude ** 2 / 2.0 / $residue)}]
    }
}

# Each seed of a case measured, and the SNDR of the records averaged in
# power.  Returns {mean_db mean_4p_db results}, kept for the tests that
# compare cases.
set measured {}
proc measure_case {name} {
    if {[dict exists $::measured $name]} {
        return [dict get $::measured $name]
    }
    set case [tone_case $name]
    set results {}
    set sum 0.0
    set sum_4p 0.0
    foreach seed [dict get $case seeds] {
        set result [::asdm::sndr::measure [tone $case $seed] 1000 10 0.5 30 \
            [dict get $case noise_power]]
        lappend results $result
        set sum [expr {$sum + 10.0 ** (-[dict get $result sndr_db] / 10.0)}]
        set sum_4p [expr {$sum_4p + 10.0 ** (-[dict get $result sndr_4p_db] / 10.0)}]
    }
    set count [llength $results]
    dict set ::measured $name [list [expr {-10.0 * log10($sum / $count)}] \
        [expr {-10.0 * log10($sum_4p / $count)}] $results]
    return [dict get $::measured $name]
}

# Within the case's tolerance of its expected SNDR, for both fits
proc case_holds {name} {
    set case [tone_case $name]
    lassign [measure_case $name] mean mean_4p
    set expected [expected_db $case]
    set tolerance [dict get $case tolerance]
    set error [expr {$mean - $expected}]
    set error_4p [expr {$mean_4p - $expected}]
    if {abs($error) <= $tolerance && abs($error_4p) <= $tolerance} {
        return ok
    }
    format "expected %.3f dB, got %.3f dB (four-parameter %.3f dB)" \
        $expected $mean $mean_4p
}

# y at duty (1 + u)/2 with each period stretched by 1/(1 - u*u), as the
# modulator runs.  u is taken at the middle of each nominal period.
proc pulse_train {train stop} {
    dict with train {
        set edges {}
        set t 0.0
        while {$t < $stop} {
            set u [expr {$depth * sin(2.0 * acos(-1.0) * $frequency \
                * ($t + 0.5 * $period) + $phase)}]
            set length [expr {$period / (1.0 - $u * $u)}]
            lappend edges [expr {$t + 0.5 * (1.0 - $u) * $length}] 1
            set t [expr {$t + $length}]
            lappend edges $t 0
        }
    }
    return $edges
}

proc swap_edges {edges} {
    set result {}
    foreach {time level} $edges {
        lappend result $time [expr {1 - $level}]
    }
    return $result
}

# Phase difference folded into [-pi, pi)
proc phase_difference {a b} {
    set pi [expr {acos(-1.0)}]
    expr {fmod($a - $b + 3.0 * $pi, 2.0 * $pi) - $pi}
}

# ----------------------------------------------------------------------------
# Edge files
# ----------------------------------------------------------------------------

test sndr-read-1 {edges read with comments and blank lines left out} -body {
    ::asdm::sndr::read_edges [file join $cases edges_train.txt]
} -result {0.00030 0 0.00060 1 0.00070 0 0.00140 1 0.00230 0 0.00280 1 0.00320 0}

test sndr-read-2 {missing file fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_none.txt]
} -returnCodes error -match glob -result {sndr: no edge file *edges_none.txt}

test sndr-read-3 {empty file fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_empty.txt]
} -returnCodes error -match glob -result {sndr: *edges_empty.txt holds no edges}

test sndr-read-4 {file of comments alone fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_comments.txt]
} -returnCodes error -match glob -result {sndr: *edges_comments.txt holds no edges}

test sndr-read-5 {garbled time fails, naming the line} -body {
    ::asdm::sndr::read_edges [file join $cases edges_garbled.txt]
} -returnCodes error -match glob \
    -result {sndr: *edges_garbled.txt line 3: time '0.0006O' is not a number}

test sndr-read-6 {line without a level fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_fields.txt]
} -returnCodes error -match glob -result {sndr: *edges_fields.txt line 2 has 1 fields*}

test sndr-read-7 {level other than 0 or 1 fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_level.txt]
} -returnCodes error -match glob \
    -result {sndr: *edges_level.txt line 3: level '2' is not 0 or 1}

test sndr-read-8 {time running back fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_backwards.txt]
} -returnCodes error -match glob -result {sndr: *edges_backwards.txt line 3: time 0.00050 does not rise*}

test sndr-read-9 {same level twice fails} -body {
    ::asdm::sndr::read_edges [file join $cases edges_same_level.txt]
} -returnCodes error -match glob \
    -result {sndr: *edges_same_level.txt line 4: y goes to 1 twice in a row*}

# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

proc formatted {values} {
    lmap value $values {format %.6f $value}
}

test sndr-frames-1 {frames of a known train, y high before a falling first edge} -body {
    formatted [::asdm::sndr::frames \
        [::asdm::sndr::read_edges [file join $cases edges_train.txt]] 0 1e-3 3]
} -result {0.400000 0.600000 0.500000}

test sndr-frames-2 {swapped edges give the complement} -body {
    formatted [::asdm::sndr::frames \
        [::asdm::sndr::read_edges [file join $cases edges_train_swapped.txt]] 0 1e-3 3]
} -result {0.600000 0.400000 0.500000}

test sndr-frames-3 {frames off the edges of the train} -body {
    formatted [::asdm::sndr::frames \
        [::asdm::sndr::read_edges [file join $cases edges_train.txt]] 0.5e-3 1e-3 2]
} -result {0.200000 0.800000}

test sndr-frames-4 {short record fails} -body {
    ::asdm::sndr::frames [::asdm::sndr::read_edges [file join $cases edges_train.txt]] \
        0 1e-3 4
} -returnCodes error -match glob -result {sndr: short record, frame 4 ends at 0.004 s*}

test sndr-frames-5 {record end past the last edge holds its level} -body {
    formatted [::asdm::sndr::frames \
        [::asdm::sndr::read_edges [file join $cases edges_train.txt]] 0 1e-3 4 4e-3]
} -result {0.400000 0.600000 0.500000 0.200000}

test sndr-frames-6 {record end before the last edge fails} -body {
    ::asdm::sndr::frames [::asdm::sndr::read_edges [file join $cases edges_train.txt]] \
        0 1e-3 3 3e-3
} -returnCodes error -match glob -result {*lies before the last edge*}

test sndr-frames-7 {edges that do not alternate fail} -body {
    ::asdm::sndr::frames {1e-4 1 2e-4 0 3e-4 0 4e-4 1} 0 1e-4 3
} -returnCodes error -match glob -result {*edges 1 and 2 both set y to 0*}

test sndr-frames-8 {edges out of order fail} -body {
    ::asdm::sndr::frames {1e-4 1 3e-4 0 2e-4 1 4e-4 0} 0 1e-4 3
} -returnCodes error -match glob -result {*edge 2 at 2e-4 does not follow*}

# ----------------------------------------------------------------------------
# Fits and band power
# ----------------------------------------------------------------------------

proc fit_summary {fit {keys {amplitude phase offset}}} {
    lmap key $keys {format %.6f [dict get $fit $key]}
}

test sndr-fit3-1 {three-parameter fit of an exact tone} -body {
    fit_summary [::asdm::sndr::fit3 [sine 0.1 10 0.7 2000 1000.0 0.5] 1000 10]
} -result {0.100000 0.700000 0.500000}

test sndr-fit3-2 {a tone of the other sign comes back pi away} -body {
    fit_summary [::asdm::sndr::fit3 [sine -0.1 10 0.7 2000 1000.0 0.5] 1000 10]
} -result {0.100000 -2.441593 0.500000}

test sndr-fit3-3 {fitted samples follow the tone} -body {
    set samples [sine 0.1 10 0.7 2000 1000.0 0.5]
    set fitted [dict get [::asdm::sndr::fit3 $samples 1000 10] fitted]
    set largest 0.0
    foreach x $samples y $fitted {
        set largest [expr {max($largest, abs($x - $y))}]
    }
    expr {$largest < 1e-12}
} -result 1

test sndr-fit4-1 {four-parameter fit finds a tone off its start} -body {
    fit_summary [::asdm::sndr::fit4 [sine 0.1 10.03 0.7 2000 1000.0 0.5] 1000 10] \
        {amplitude phase offset frequency}
} -result {0.100000 0.700000 0.500000 10.030000}

test sndr-fit3-4 {non-numeric sample fails} -body {
    ::asdm::sndr::fit3 {0.1 0.2 nan 0.4} 1000 10
} -returnCodes error -result {sndr: sample 2 is 'nan', not a number}

test sndr-band-1 {a sine on the low edge bin gives A^2/2} -body {
    format %.9f [::asdm::sndr::band_power [sine 0.3 0.5 0.2] 1000 0.5 30]
} -result 0.045000000

test sndr-band-2 {a sine on the high edge bin gives A^2/2} -body {
    format %.9f [::asdm::sndr::band_power [sine 0.3 30 0.2] 1000 0.5 30]
} -result 0.045000000

test sndr-band-3 {bins outside the band and DC do not count} -body {
    list [format %.9f [::asdm::sndr::band_power [sine 0.3 0.5 0.2] 1000 1.0 30]] \
        [format %.9f [::asdm::sndr::band_power [sine 0.3 30.5 0.2] 1000 0.5 30]] \
        [format %.9f [::asdm::sndr::band_power [lrepeat 2000 0.7] 1000 0 30]]
} -result {0.000000000 0.000000000 0.000000000}

test sndr-band-4 {odd sample count} -body {
    format %.9f [::asdm::sndr::band_power [sine 0.3 5 0.2 1001 1001.0 0.5] 1001 0.5 30]
} -result 0.045000000

test sndr-band-5 {band above half the rate fails} -body {
    ::asdm::sndr::band_power [sine 0.3 5 0.2] 1000 0.5 600
} -returnCodes error -match glob -result {*above half the rate*}

# ----------------------------------------------------------------------------
# SNDR of known tones
# ----------------------------------------------------------------------------

test sndr-tone-1 {tone, harmonic and noise at the expected SNDR} -body {
    case_holds base
} -result ok

test sndr-tone-2 {twice the amplitude at the expected SNDR} -body {
    case_holds loud
} -result ok

# The fit takes up the noise in the tone's own bin, about 3e-5 of amplitude
# at a sigma of 1e-3, so the gain is 6.02 dB within some 0.001 dB.
test sndr-tone-3 {twice the amplitude gains 6.02 dB on the same records} -body {
    lassign [measure_case base] mean mean_4p base
    lassign [measure_case loud] mean mean_4p loud
    lmap a $base b $loud {
        set gain [expr {[dict get $b sndr_db] - [dict get $a sndr_db]}]
        set same [expr {abs([dict get $b residue_power] / [dict get $a residue_power] - 1.0)}]
        expr {abs($gain - 20.0 * log10(2.0)) < 0.005 && $same < 1e-9}
    }
} -result {1 1 1 1}

test sndr-tone-4 {twice the noise at the expected SNDR} -body {
    case_holds noisy
} -result ok

test sndr-tone-5 {a harmonic at 30 Hz counts} -body {
    set case [tone_case in_band]
    set result [::asdm::sndr::measure [tone $case 1] 1000 10 0.5 30 \
        [dict get $case noise_power]]
    list [format %.3f [dict get $result sndr_db]] [format %.3f [expected_db $case]] \
        [format %.3e [dict get $result residue_power]]
} -result {36.990 36.990 2.000e-06}

test sndr-tone-6 {a harmonic at 31 Hz does not} -body {
    set case [tone_case out_band]
    set result [::asdm::sndr::measure [tone $case 1] 1000 10 0.5 30 \
        [dict get $case noise_power]]
    list [format %.3f [dict get $result sndr_db]] [format %.3f [expected_db $case]] \
        [expr {[dict get $result residue_power] < 1e-20}]
} -result {40.000 40.000 1}

test sndr-tone-7 {noise power added lowers the SNDR by the known amount} -body {
    set samples [tone [tone_case base] 11]
    set plain [lindex [measure_case base] 2 0]
    set residue [dict get $plain residue_power]
    set noisy [::asdm::sndr::measure $samples 1000 10 0.5 30 [expr {3.0 * $residue}]]
    list [format %.4f [expr {[dict get $plain sndr_db] - [dict get $noisy sndr_db]}]] \
        [format %.4f [expr {[dict get $noisy noise_power] / $residue}]] \
        [expr {[dict get $noisy residue_power] == $residue}]
} -result {6.0206 3.0000 1}

test sndr-tone-8 {signal power, amplitude and phase of the fit} -body {
    set result [lindex [measure_case base] 2 0]
    set amplitude [dict get $result amplitude]
    list [expr {abs($amplitude - 0.2) < 2e-4}] \
        [expr {abs([dict get $result signal_power] / (0.5 * $amplitude ** 2) - 1.0) < 1e-12}] \
        [expr {abs([dict get $result phase] - 0.3) < 1e-3}] \
        [expr {abs([dict get $result frequency_4p] - 10.0) < 1e-3}]
} -result {1 1 1 1}

# ----------------------------------------------------------------------------
# Pulse trains
# ----------------------------------------------------------------------------

# The frame average of the tone is the tone at the middle of the frame,
# scaled by sinc(pi*f*frame).
proc train_expected {train} {
    dict with train {
        set x [expr {acos(-1.0) * $frequency * $frame}]
        list [expr {0.5 * $depth * sin($x) / $x}] [expr {$phase + $x}]
    }
}

set train [train_case]
set train_edges [pulse_train $train [expr {[dict get $train frame] \
    * [dict get $train count] + 2.0 * [dict get $train period]}]]

proc train_measure {edges} {
    set train $::train
    set samples [::asdm::sndr::frames $edges 0 [dict get $train frame] \
        [dict get $train count]]
    ::asdm::sndr::measure $samples [expr {1.0 / [dict get $train frame]}] \
        [dict get $train frequency]
}

test sndr-train-1 {amplitude and phase of a framed pulse train} -body {
    lassign [train_expected $train] amplitude phase
    set result [train_measure $train_edges]
    list [expr {abs([dict get $result amplitude] - $amplitude) \
            <= [dict get $train amplitude_tolerance]}] \
        [expr {abs([phase_difference [dict get $result phase] $phase]) \
            <= [dict get $train phase_tolerance]}] \
        [format %.4f [dict get $result offset]]
} -result {1 1 0.5000}

test sndr-train-2 {swapped edges turn the phase by pi} -body {
    lassign [train_expected $train] amplitude phase
    set result [train_measure [swap_edges $train_edges]]
    list [expr {abs([dict get $result amplitude] - $amplitude) \
            <= [dict get $train amplitude_tolerance]}] \
        [expr {abs([phase_difference [dict get $result phase] $phase] \
            - acos(-1.0)) <= [dict get $train phase_tolerance] \
            || abs([phase_difference [dict get $result phase] $phase] \
            + acos(-1.0)) <= [dict get $train phase_tolerance]}] \
        [format %.4f [dict get $result offset]]
} -result {1 1 0.5000}

test sndr-train-3 {a train cut short of the last frame fails} -body {
    set cut [lrange $train_edges 0 end-400]
    train_measure $cut
} -returnCodes error -match glob -result {sndr: short record, frame 2000 ends at 2.0 s*}

# ----------------------------------------------------------------------------
# Refused measurements
# ----------------------------------------------------------------------------

test sndr-measure-1 {record too short for 0.5 Hz fails} -body {
    ::asdm::sndr::measure [lrange [tone [tone_case base] 11] 1 end] 1000 10
} -returnCodes error -match glob -result {sndr: record of 1999 samples * too short *0.5 Hz*2000 samples}

test sndr-measure-2 {non-numeric sample fails} -body {
    set samples [tone [tone_case base] 11]
    lset samples 500 0.5x
    ::asdm::sndr::measure $samples 1000 10
} -returnCodes error -result {sndr: sample 500 is '0.5x', not a number}

test sndr-measure-3 {non-positive rate fails} -body {
    ::asdm::sndr::measure [tone [tone_case base] 11] 0 10
} -returnCodes error -result {sndr: rate '0' is not a positive number}

test sndr-measure-4 {non-positive frequency fails} -body {
    ::asdm::sndr::measure [tone [tone_case base] 11] 1000 -10
} -returnCodes error -result {sndr: frequency '-10' is not a positive number}

test sndr-measure-5 {tone outside the band fails} -body {
    ::asdm::sndr::measure [tone [tone_case base] 11] 1000 40
} -returnCodes error -match glob -result {sndr: tone at 40 Hz lies outside the band*}

test sndr-measure-6 {negative noise power fails} -body {
    ::asdm::sndr::measure [tone [tone_case base] 11] 1000 10 0.5 30 -1e-9
} -returnCodes error -match glob -result {sndr: noise power '-1e-9' is negative*}

test sndr-measure-7 {samples without a tone fail} -body {
    ::asdm::sndr::measure [lrepeat 2000 0.5] 1000 10
} -returnCodes error -match glob -result {sndr: fitted amplitude at 10 Hz is zero*}
