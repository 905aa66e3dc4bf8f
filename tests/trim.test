# ============================================================================
# trim.test  trim search on a synthetic modulator
# ============================================================================

source [file join [file dirname [info script]] .. tcl trim.tcl]
source [file join [file dirname [info script]] synthetic.tcl]

proc synthetic_measure {model freq bal} {
    ::synthetic::phases $model $freq $bal 0.0
}

# Trims a synthetic part and returns the codes, the frequency at zero
# input in kHz and the offset left in mV.
proc trim_part {model} {
    set codes [::asdm::trim::search [list synthetic_measure $model]]
    set freq [dict get $codes freq]
    set bal [dict get $codes bal]
    set phases [::synthetic::phases $model $freq $bal 0.0]
    set khz [expr {1e-3 / ([dict get $phases t_low] + [dict get $phases t_high])}]
    set gm [dict get $model gm]
    set positive [::asdm::trim::duty [::synthetic::phases $model $freq $bal 0.01]]
    set negative [::asdm::trim::duty [::synthetic::phases $model $freq $bal -0.01]]
    set slope [expr {($positive - $negative) / 0.02}]
    set offset [::asdm::trim::offset_mv [::asdm::trim::duty $phases] $slope]
    list $freq $bal $khz $offset
}

# A part that runs at 46 kHz on the nominal code and has a 6 mV offset.
# Judged on the plain frequency, the offset would stretch the period and
# leave the part 3.7% fast once BAL removes it.
test trim-search-1 {6 mV offset: frequency within one step, inner BAL} -body {
    set model [::synthetic::modulator -q 132.6e-15 -vos 0.006]
    lassign [trim_part $model] freq bal khz offset
    set target $::asdm::trim::target_khz
    list [expr {abs($khz - $target) <= 1.25}] [expr {$bal > 0 && $bal < 31}] \
        [expr {abs($offset) < 0.3}] $bal
} -result {1 1 1 4}

test trim-search-2 {negative offset trims the other way} -body {
    set model [::synthetic::modulator -q 120e-15 -vos -0.003]
    lassign [trim_part $model] freq bal khz offset
    list [expr {abs($khz - $::asdm::trim::target_khz) <= 1.25}] $bal [expr {abs($offset) < 0.3}]
} -result {1 22 1}

test trim-search-3 {a nominal part keeps the nominal codes} -body {
    set model [::synthetic::modulator \
        -q [expr {12.2e-9 * 33 / 32 / (2e3 * $::asdm::trim::target_khz)}]]
    lrange [trim_part $model] 0 1
} -result {6 16}

test trim-search-4 {at most 13 runs} -body {
    set model [::synthetic::modulator -q 132.6e-15 -vos 0.006]
    expr {[dict get [::asdm::trim::search [list synthetic_measure $model]] runs] <= 13}
} -result 1

# ----------------------------------------------------------------------------
# Known answers of the pieces
# ----------------------------------------------------------------------------
test trim-balanced-1 {offset-free frequency of 10 us halves} -body {
    format %.6f [::asdm::trim::balanced_khz {t_low 10e-6 t_high 10e-6}]
} -result 50.000000

test trim-balanced-2 {offset does not move the offset-free frequency} -body {
    set model [::synthetic::modulator -vos 0.004]
    set shifted [::asdm::trim::balanced_khz [::synthetic::phases $model 6 16 0.0]]
    set model [::synthetic::modulator]
    set plain [::asdm::trim::balanced_khz [::synthetic::phases $model 6 16 0.0]]
    format %.6f [expr {$shifted / $plain}]
} -result 1.000000

test trim-duty-1 {discharge phase is the high one} -body {
    ::asdm::trim::duty {t_low 15e-6 t_high 5e-6}
} -result 0.25

test trim-offset-1 {duty above one half is a negative offset} -body {
    format %.3f [::asdm::trim::offset_mv 0.566 22.0]
} -result -3.000

test trim-offset-2 {duty below one half is a positive offset} -body {
    format %.3f [::asdm::trim::offset_mv 0.434 22.0]
} -result 3.000

test trim-offset-3 {a slope that is not positive fails} -body {
    ::asdm::trim::offset_mv 0.5 -22.0
} -returnCodes error -match glob -result {*not positive*}

# ----------------------------------------------------------------------------
# Missing and garbled measurements
# ----------------------------------------------------------------------------
test trim-measure-1 {missing phase fails} -body {
    ::asdm::trim::search {apply {{freq bal} {dict create t_low 1e-5}}}
} -returnCodes error -match glob -result {*gave no t_high*}

test trim-measure-2 {garbled phase fails} -body {
    ::asdm::trim::search {apply {{freq bal} {dict create t_low nan t_high 1e-5}}}
} -returnCodes error -match glob -result {*gave t_low = 'nan'*}

test trim-measure-3 {a failing run stops the search} -body {
    ::asdm::trim::search {apply {{freq bal} {error "ngspice stopped"}}}
} -returnCodes error -result {ngspice stopped}

# A part at 49.5 kHz on the nominal code, which the search measures.
test trim-search-5 {a known measurement is not made again} -body {
    set model [::synthetic::modulator -q [expr {12.2e-9 / (2 * 49.5e3)}] -vos 0.002]
    set known [dict create 6,16 [::synthetic::phases $model 6 16 0.0]]
    set plain [::asdm::trim::search [list synthetic_measure $model]]
    set seeded [::asdm::trim::search [list synthetic_measure $model] $known]
    list [expr {[dict get $plain runs] - [dict get $seeded runs]}] \
        [expr {[dict get $plain freq] == [dict get $seeded freq]}] \
        [expr {[dict get $plain bal] == [dict get $seeded bal]}]
} -result {1 1 1}
