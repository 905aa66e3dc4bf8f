# ============================================================================
# fit.tcl  model parameters from block runs at one corner
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] .. tcl linear.tcl]

namespace eval ::asdm::fit {
    # codes of the block runs' reference point
    variable freq_nominal 6
    variable bal_center   16
}

# ----------------------------------------------------------------------------
# Parameters of the model
# ----------------------------------------------------------------------------

# Currents of the bias block: bal and freq map each code to {Iup Idown}
# in A, bal at the nominal FREQ and freq at the centre BAL.  Returns the
# code laws and their largest residue relative to Iup + Idown.
proc ::asdm::fit::sources {bal freq} {
    variable freq_nominal
    variable bal_center
    foreach {name table} [list BAL $bal FREQ $freq] {
        if {[dict size $table] < 3} {
            error "fit: [dict size $table] $name codes, too few for a line"
        }
    }

    # BAL moves Iup and Idown apart at the nominal FREQ
    set steps {}
    set ups {}
    set downs {}
    foreach code [lsort -integer [dict keys $bal]] {
        lassign [dict get $bal $code] up down
        lappend steps [expr {$code - $bal_center}]
        lappend ups $up
        lappend downs $down
    }
    lassign [::asdm::linear::polynomial $steps $ups 1] up_line up_residue
    lassign [::asdm::linear::polynomial $steps $downs 1] down_line down_residue
    lassign $up_line up_center up_step
    lassign $down_line down_center down_step

    # FREQ scales both, (offset + FREQ) times a unit
    set codes {}
    set sums {}
    foreach code [lsort -integer [dict keys $freq]] {
        lassign [dict get $freq $code] up down
        lappend codes $code
        lappend sums [expr {$up + $down}]
    }
    lassign [::asdm::linear::polynomial $codes $sums 1] sum_line sum_residue
    lassign $sum_line intercept unit
    if {$unit <= 0} {
        error "fit: Iup + Idown does not rise with FREQ"
    }
    set sum [expr {$up_center + $down_center}]
    return [dict create \
        freq_offset  [expr {$intercept / $unit}] \
        up_center    $up_center \
        up_step      $up_step \
        down_center  $down_center \
        down_step    $down_step \
        residue      [expr {max($up_residue, $down_residue, \
                          $sum_residue * $sum / ($intercept + $unit * $freq_nominal)) / $sum}]]
}

# OTA output current against the differential input, with the output
# at the mean of p in the charge phase (charging) and in the discharge
# phase (discharging), and at FREQ high_code (high).  The transfer is
# the cubic of the two phases' mean.  Its output conductance makes the
# charge phase's current higher than the discharge phase's by twice the
# shift.  Gm scales with (offset + FREQ), like the sources.
proc ::asdm::fit::ota {inputs charging discharging high high_code} {
    variable freq_nominal
    if {[llength $inputs] < 8} {
        error "fit: [llength $inputs] OTA points, too few for a cubic"
    }
    foreach name {charging discharging high} {
        if {[llength [set $name]] != [llength $inputs]} {
            error "fit: [llength [set $name]] OTA currents $name for\
                [llength $inputs] inputs"
        }
    }
    set range 0.0
    foreach value $inputs {
        set range [expr {max($range, abs($value))}]
    }
    set mean {}
    set shifts {}
    foreach a $charging b $discharging {
        lappend mean [expr {0.5 * ($a + $b)}]
        lappend shifts [expr {0.5 * ($a - $b)}]
    }
    lassign [::asdm::linear::polynomial $inputs $mean 3] coefficients largest
    lassign $coefficients i0 g1 g2 g3
    if {$g1 <= 0} {
        error "fit: the OTA's transconductance [format %.3g $g1] S is not positive"
    }
    lassign [::asdm::linear::polynomial $inputs $high 3] high_coefficients
    set ratio [expr {[lindex $high_coefficients 1] / $g1}]
    if {$ratio <= 1.0} {
        error "fit: Gm does not rise from FREQ $freq_nominal to FREQ $high_code"
    }
    set shift [lindex [::asdm::linear::polynomial $inputs $shifts 0] 0 0]
    return [dict create ota_i0 $i0 ota_g1 $g1 ota_g2 $g2 ota_g3 $g3 \
        ota_shift $shift \
        ota_freq_offset [expr {($high_code - $ratio * $freq_nominal) / ($ratio - 1.0)}] \
        v_range $range residue [expr {$largest / ($g1 * $range)}]]
}

# Charge per half period from oscillator runs, each a dict of the
# charge and discharge currents (up, down in A) and the half periods
# (t_low, t_high in s):
#   Q = c3*vdd + up*tau_up + down*tau_down = t_low*up = t_high*down
proc ::asdm::fit::charge {vdd runs} {
    set rows {}
    set charges {}
    foreach run $runs {
        foreach name {up down t_low t_high} {
            if {![dict exists $run $name]} {
                error "fit: an oscillator run has no $name"
            }
        }
        set up [dict get $run up]
        set down [dict get $run down]
        lappend rows [list $vdd $up $down] [list $vdd $up $down]
        lappend charges [expr {[dict get $run t_low] * $up}] \
            [expr {[dict get $run t_high] * $down}]
    }
    set solution [::asdm::linear::least_squares $rows $charges]
    lassign $solution c3 tau_up tau_down
    if {$c3 <= 0} {
        error "fit: the kicking capacitance [format %.3g $c3] F is not positive"
    }
    set mean 0.0
    foreach value $charges {
        set mean [expr {$mean + $value / [llength $charges]}]
    }
    return [dict create c3 $c3 tau_up $tau_up tau_down $tau_down \
        residue [expr {[::asdm::linear::residue $rows $charges $solution] / $mean}]]
}

# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

namespace eval ::asdm::fit {
    # names of the parameter file, in order, with their units
    variable fields {
        corner       {}
        vdd_fit      V
        temp_fit     C
        iref_fit     A
        freq_offset  {}
        up_center    A
        up_step      A
        down_center  A
        down_step    A
        ota_i0       A
        ota_g1       A/V
        ota_g2       A/V^2
        ota_g3       A/V^3
        ota_shift    A
        ota_freq_offset {}
        v_range      V
        c3           F
        tau_up       s
        tau_down     s
        trip         V
        noise_uvrms  uV
        noise_density A^2/Hz
    }
}

proc ::asdm::fit::write_parameters {path parameters comments} {
    variable fields
    set text ""
    foreach line $comments {
        append text "# $line\n"
    }
    foreach {name unit} $fields {
        if {![dict exists $parameters $name]} {
            error "fit: no value for $name"
        }
        set value [dict get $parameters $name]
        if {$name ne "corner"} {
            if {![::asdm::linear::is_finite $value]} {
                error "fit: $name is '$value', not a number"
            }
            set value [format %.6e $value]
        }
        append text [string trimright [format "%-16s %-14s %s" $name $value $unit]] \n
    }
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

package provide asdm::fit 1.0
