# ============================================================================
# linear.tcl  least-squares fits for the bench figures and the model
# ============================================================================

package require Tcl 8.6

namespace eval ::asdm::linear {}

# True for a finite number; nan and inf are no measurement.
proc ::asdm::linear::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < 1e300}} result]} {
        return 0
    }
    return $result
}

# Solves the normal equations of rows * x = rhs by Gaussian elimination
# with partial pivoting.  A singular or nearly singular system is an error.
proc ::asdm::linear::least_squares {rows rhs} {
    set count [llength $rows]
    if {$count == 0 || $count != [llength $rhs]} {
        error "linear: [llength $rhs] values for $count rows"
    }
    set size [llength [lindex $rows 0]]
    if {$count < $size} {
        error "linear: $count points for $size unknowns"
    }
    foreach row $rows value $rhs {
        if {[llength $row] != $size} {
            error "linear: a row of [llength $row] terms among rows of $size"
        }
        foreach term [concat $row [list $value]] {
            if {![is_finite $term]} {
                error "linear: '$term' is not a number"
            }
        }
    }

    # normal equations, columns scaled to unit size
    set scales {}
    for {set j 0} {$j < $size} {incr j} {
        set largest 0.0
        foreach row $rows {
            set largest [expr {max($largest, abs([lindex $row $j]))}]
        }
        if {$largest == 0.0} {
            error "linear: unknown $j has no term in any row"
        }
        lappend scales [expr {double($largest)}]
    }
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] \
                    * [lindex $row $j] / [lindex $scales $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] / [lindex $scales $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # elimination
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12 * $count} {
            error "linear: the points do not fix unknown $k"
        }
        set swap [lindex $matrix $k]
        lset matrix $k [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / [lindex $matrix $k $k]}]
            for {set j $k} {$j <= $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] \
                    - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $size]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    set result {}
    foreach value $solution scale $scales {
        lappend result [expr {$value / $scale}]
    }
    return $result
}

# Largest absolute difference between rows * x and rhs.
proc ::asdm::linear::residue {rows rhs solution} {
    set largest 0.0
    foreach row $rows value $rhs {
        set sum 0.0
        foreach term $row coefficient $solution {
            set sum [expr {$sum + $term * $coefficient}]
        }
        set largest [expr {max($largest, abs($sum - $value))}]
    }
    return $largest
}

# Coefficients c0 to c(order) of a polynomial in x, lowest first.
proc ::asdm::linear::polynomial {xs ys order} {
    set rows {}
    foreach x $xs {
        set row {}
        for {set power 0} {$power <= $order} {incr power} {
            lappend row [expr {double($x) ** $power}]
        }
        lappend rows $row
    }
    set solution [least_squares $rows $ys]
    return [list $solution [residue $rows $ys $solution]]
}

package provide asdm::linear 1.0
