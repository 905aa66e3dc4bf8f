# ============================================================================
# linear.test  least-squares fits with known answers
# ============================================================================

source [file join [file dirname [info script]] .. tcl linear.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test linear-least-1 {a line through exact points} -body {
    lassign [::asdm::linear::polynomial {0 1 2 3} {1 3 5 7} 1] coefficients largest
    lassign $coefficients c0 c1
    list [near $c0 1 1e-12] [near $c1 2 1e-12] [near $largest 0 1e-12]
} -result {1 1 1}

test linear-least-2 {a cubic at OTA scale, whole numbers and tiny currents} -body {
    set inputs {}
    set currents {}
    for {set k -15} {$k <= 15} {incr k} {
        set v [expr {1e-3 * $k}]
        lappend inputs $v
        lappend currents [expr {-1.2e-10 + 6.2e-7 * $v - 5e-9 * $v * $v + 3e-7 * $v ** 3}]
    }
    lassign [::asdm::linear::polynomial $inputs $currents 3] coefficients
    lassign $coefficients c0 c1 c2 c3
    list [near $c0 -1.2e-10 1e-16] [near $c1 6.2e-7 1e-13] [near $c2 -5e-9 1e-12] \
        [near $c3 3e-7 1e-9]
} -result {1 1 1 1}

test linear-least-3 {points that cannot fix a line fail} -body {
    ::asdm::linear::least_squares {{1 2} {1 2} {1 2}} {1 2 3}
} -returnCodes error -match glob -result {*do not fix unknown*}

test linear-least-4 {a value that is not a number fails} -body {
    ::asdm::linear::least_squares {{1 0} {1 1}} {1 nan}
} -returnCodes error -match glob -result {*'nan' is not a number*}

test linear-least-5 {fewer points than unknowns fail} -body {
    ::asdm::linear::least_squares {{1 0 0}} {1}
} -returnCodes error -match glob -result {*1 points for 3 unknowns*}

# Integer entries, and the largest entry of the first column in either
# row, solved exactly as square systems.
test linear-square-1 {a zero first pivot in the second row} -body {
    lmap x [::asdm::linear::least_squares {{0 2 1} {3 1 0} {1 0 4}} {6 5 9}] {format %.9f $x}
} -result {1.000000000 2.000000000 2.000000000}

test linear-square-2 {the same system in the other row order} -body {
    lmap x [::asdm::linear::least_squares {{3 1 0} {0 2 1} {1 0 4}} {5 6 9}] {format %.9f $x}
} -result {1.000000000 2.000000000 2.000000000}
