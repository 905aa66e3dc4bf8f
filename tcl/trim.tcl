# ============================================================================
# trim.tcl  production trim of FREQ and BAL by successive approximation
# ============================================================================

package require Tcl 8.6

# The target sits below 50 kHz so that the 1/vdd term of the held
# frequency spreads equally toward both ends of the 42.5 to 57.5 kHz range.
namespace eval ::asdm::trim {
    variable target_khz 49.3
    variable freq_bits  4
    variable bal_bits   5
    variable bal_center 16
}

# True for a finite number above zero; nan and inf are no measurement.
proc ::asdm::trim::is_positive {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {$value > 0 && $value < 1e300}} result]} {
        return 0
    }
    return $result
}

# A measurement is a command prefix called with FREQ and BAL codes, the
# inputs shorted at common mode.  It returns a dict holding t_low and
# t_high in seconds (the charge and discharge phases of y).
proc ::asdm::trim::measure {measurement cache_name freq bal} {
    upvar 1 $cache_name cache
    set key $freq,$bal
    if {![dict exists $cache $key]} {
        set result [{*}$measurement $freq $bal]
        foreach name {t_low t_high} {
            if {![dict exists $result $name]} {
                error "trim: measurement at FREQ $freq BAL $bal gave no $name"
            }
            set value [dict get $result $name]
            if {![is_positive $value]} {
                error "trim: measurement at FREQ $freq BAL $bal gave $name = '$value'"
            }
        }
        dict set cache $key $result
    }
    return [dict get $cache $key]
}

# Offset-free frequency in kHz: (1/T_low + 1/T_high)/4 equals
# (Iup + Idown)/(4 Q), which an input offset does not move.
proc ::asdm::trim::balanced_khz {times} {
    set t_low [dict get $times t_low]
    set t_high [dict get $times t_high]
    return [expr {1e-3 * (1.0 / $t_low + 1.0 / $t_high) / 4.0}]
}

proc ::asdm::trim::duty {times} {
    set t_low [dict get $times t_low]
    set t_high [dict get $times t_high]
    return [expr {$t_high / ($t_low + $t_high)}]
}

# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

# FREQ first, then BAL.  The frequency rises with FREQ and the duty falls
# with BAL.  Each search keeps the highest code on the near side of its
# target, then takes the nearer of that code and the next one up.  known
# holds measurements already made, keyed FREQ,BAL.
proc ::asdm::trim::search {measurement {known {}}} {
    variable target_khz
    variable freq_bits
    variable bal_bits
    variable bal_center
    set cache $known

    # frequency
    set freq 0
    for {set bit [expr {$freq_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$freq | (1 << $bit)}]
        set khz [balanced_khz [measure $measurement cache $trial $bal_center]]
        if {$khz <= $target_khz} {
            set freq $trial
        }
    }
    set freq_max [expr {(1 << $freq_bits) - 1}]
    if {$freq < $freq_max} {
        set below [balanced_khz [measure $measurement cache $freq $bal_center]]
        set above [balanced_khz [measure $measurement cache [expr {$freq + 1}] $bal_center]]
        if {abs(log($above / $target_khz)) < abs(log($below / $target_khz))} {
            incr freq
        }
    }

    # balance
    set bal 0
    for {set bit [expr {$bal_bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$bal | (1 << $bit)}]
        if {[duty [measure $measurement cache $freq $trial]] >= 0.5} {
            set bal $trial
        }
    }
    set bal_max [expr {(1 << $bal_bits) - 1}]
    if {$bal < $bal_max} {
        set below [duty [measure $measurement cache $freq $bal]]
        set above [duty [measure $measurement cache $freq [expr {$bal + 1}]]]
        if {abs($above - 0.5) < abs($below - 0.5)} {
            incr bal
        }
    }

    return [dict create freq $freq bal $bal \
        runs [expr {[dict size $cache] - [dict size $known]}]]
}

# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

# Input-referred offset in mV: the input at which the duty is one half,
# from the duty at zero input and the slope per volt of the same run.
proc ::asdm::trim::offset_mv {duty_zero slope} {
    if {![is_positive $slope]} {
        error "trim: duty slope '$slope' is not positive"
    }
    return [expr {-1e3 * ($duty_zero - 0.5) / $slope}]
}

package provide asdm::trim 1.0
