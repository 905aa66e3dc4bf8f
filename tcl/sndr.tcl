# ============================================================================
# sndr.tcl  frame averages of y and sine-fit SNDR
# ============================================================================

package require Tcl 8.6
source [file join [file dirname [info script]] linear.tcl]

namespace eval ::asdm::sndr {
    namespace export read_edges frames fit3 fit4 band_power measure
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable fit4_iterations 5
    variable fit4_step_limit 1e-7
}

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

proc ::asdm::sndr::is_number {value} {
    variable number
    return [regexp $number $value]
}

proc ::asdm::sndr::check_positive {what value} {
    if {![is_number $value] || $value <= 0} {
        error "sndr: $what '$value' is not a positive number"
    }
}

proc ::asdm::sndr::check_samples {samples {least 3}} {
    if {[catch {::tcl::mathop::+ {*}$samples} sum] || !($sum > -Inf && $sum < Inf)} {
        set index 0
        foreach value $samples {
            if {![is_number $value]} {
                error "sndr: sample $index is '$value', not a number"
            }
            incr index
        }
    }
    if {[llength $samples] < $least} {
        error "sndr: [llength $samples] samples, at least $least are needed"
    }
}

# Edges as a flat list {t0 l0 t1 l1 ...}: times strictly rising and levels
# alternating between 0 and 1.  A record holds some 10^5 edges, so the
# numbers are checked in one call and searched one by one only on failure.
proc ::asdm::sndr::check_edges {edges} {
    if {[llength $edges] == 0 || [llength $edges] % 2 != 0} {
        error "sndr: an edge list holds pairs of time and level,\
            not [llength $edges] values"
    }
    if {[catch {::tcl::mathop::+ {*}$edges} sum] || !($sum > -Inf && $sum < Inf)} {
        set index 0
        foreach {time level} $edges {
            if {![is_number $time]} {
                error "sndr: edge $index has time '$time', not a number"
            }
            incr index
        }
    }
    set previous_time -Inf
    set previous_level {}
    set index 0
    foreach {time level} $edges {
        if {$level ne "0" && $level ne "1"} {
            error "sndr: edge $index has level '$level', not 0 or 1"
        }
        if {!($time > $previous_time)} {
            error "sndr: edge $index at $time does not follow edge\
                [expr {$index - 1}] at $previous_time"
        }
        if {$level eq $previous_level} {
            error "sndr: edges [expr {$index - 1}] and $index both set y to\
                $level, an edge is missing or swapped"
        }
        set previous_time $time
        set previous_level $level
        incr index
    }
}

# ----------------------------------------------------------------------------
# Edge file
# ----------------------------------------------------------------------------

proc ::asdm::sndr::read_edges {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "sndr: no edge file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    variable number
    set edges {}
    set row 0
    set previous_time -Inf
    set previous_level {}
    foreach line [split $text \n] {
        incr row
        set count [scan $line " %s %s %s" time level extra]
        if {$count < 1 || [string index $time 0] eq "#"} {
            continue
        }
        if {$count != 2} {
            set fields [llength [regexp -all -inline {\S+} $line]]
            error "sndr: $path line $row has $fields fields,\
                not a time and a level"
        }
        if {![regexp $number $time]} {
            error "sndr: $path line $row: time '$time' is not a number"
        }
        if {$level ne "0" && $level ne "1"} {
            error "sndr: $path line $row: level '$level' is not 0 or 1"
        }
        if {$time <= $previous_time} {
            error "sndr: $path line $row: time $time does not rise\
                past $previous_time"
        }
        if {$level eq $previous_level} {
            error "sndr: $path line $row: y goes to $level twice in a row,\
                an edge is missing or swapped"
        }
        lappend edges $time $level
        set previous_time $time
        set previous_level $level
    }
    if {[llength $edges] == 0} {
        error "sndr: $path holds no edges"
    }
    return $edges
}

# ----------------------------------------------------------------------------
# Frames
# ----------------------------------------------------------------------------

# Average of y over count frames from t_start.  y before the first edge is
# the complement of that edge's level.  The record ends at its last edge
# unless t_end says how long y held its last level after it.
proc ::asdm::sndr::frames {edges t_start frame count {t_end {}}} {
    check_edges $edges
    if {![is_number $t_start]} {
        error "sndr: frame start '$t_start' is not a number"
    }
    check_positive "frame length" $frame
    if {![string is integer -strict $count] || $count < 1} {
        error "sndr: frame count '$count' is not a positive integer"
    }
    set last [lindex $edges end-1]
    if {$t_end eq ""} {
        set t_end $last
    } elseif {![is_number $t_end] || $t_end < $last} {
        error "sndr: record end '$t_end' lies before the last edge at $last"
    }
    set stop [expr {$t_start + $count * $frame}]
    if {$stop > $t_end} {
        error "sndr: short record, frame $count ends at $stop s but the\
            record ends at $t_end s"
    }

    # frames closed as the edges pass
    set averages {}
    set level [expr {1 - [lindex $edges 1]}]
    set from $t_start
    set high 0.0
    set k 0
    set b [expr {$t_start + $frame}]
    # An edge after the last frame, at y's last level, closes every frame
    # that the record's own edges leave open.
    set closing [list [expr {$stop + $frame}] [lindex $edges end]]
    foreach {time next} [concat $edges $closing] {
        if {$time <= $t_start} {
            set level $next
            continue
        }
        while {$time >= $b && $k < $count} {
            if {$level} {
                set high [expr {$high + $b - $from}]
            }
            lappend averages [expr {$high / $frame}]
            incr k
            set from $b
            set high 0.0
            set b [expr {$t_start + ($k + 1) * $frame}]
        }
        if {$k == $count} {
            break
        }
        if {$level} {
            set high [expr {$high + $time - $from}]
        }
        set from $time
        set level $next
    }
    return $averages
}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

# Least-squares coefficients of the basis cos, sin, 1 and, when slopes is
# given, slopes.
proc ::asdm::sndr::least_squares {cosines sines samples {slopes {}}} {
    set rows {}
    if {[llength $slopes] == 0} {
        foreach c $cosines s $sines {
            lappend rows [list $c $s 1.0]
        }
    } else {
        foreach c $cosines s $sines d $slopes {
            lappend rows [list $c $s 1.0 $d]
        }
    }
    if {[catch {::asdm::linear::least_squares $rows $samples} solution]} {
        error "sndr: singular fit, the samples cannot separate the sine from\
            the offset ($solution)"
    }
    return $solution
}

# ----------------------------------------------------------------------------
# Sine fits
# ----------------------------------------------------------------------------

# Sample n sits at n/rate.  The fitted sine is
# offset + amplitude * sin(2*pi*frequency*n/rate + phase).
proc ::asdm::sndr::sine_columns {count rate frequency} {
    set omega [expr {2.0 * acos(-1.0) * $frequency / $rate}]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $count} {incr n} {
        lappend cosines [expr {cos($omega * $n)}]
        lappend sines [expr {sin($omega * $n)}]
    }
    return [list $cosines $sines]
}

proc ::asdm::sndr::fit_result {a b c cosines sines} {
    set fitted {}
    foreach x $cosines y $sines {
        lappend fitted [expr {$a * $x + $b * $y + $c}]
    }
    return [dict create \
        amplitude [expr {hypot($a, $b)}] \
        phase     [expr {atan2($a, $b)}] \
        offset    $c \
        fitted    $fitted]
}

proc ::asdm::sndr::fit3 {samples rate frequency} {
    check_samples $samples
    check_positive rate $rate
    check_positive frequency $frequency
    set count [llength $samples]
    lassign [sine_columns $count $rate $frequency] cosines sines
    lassign [least_squares $cosines $sines $samples] a b c
    return [fit_result $a $b $c $cosines $sines]
}

proc ::asdm::sndr::fit4 {samples rate frequency} {
    check_samples $samples 4
    check_positive rate $rate
    check_positive frequency $frequency
    return [refine $samples $rate $frequency [fit3 $samples $rate $frequency]]
}

# Newton steps on the frequency from a three-parameter fit at the given
# one.  The count of steps is fixed, and a last step that still moves the
# frequency is an error, because a fit that has not settled is no check.
proc ::asdm::sndr::refine {samples rate frequency first} {
    variable fit4_iterations
    variable fit4_step_limit
    set count [llength $samples]
    set amplitude [dict get $first amplitude]
    set phase [dict get $first phase]
    set a [expr {$amplitude * sin($phase)}]
    set b [expr {$amplitude * cos($phase)}]

    set times {}
    for {set n 0} {$n < $count} {incr n} {
        lappend times [expr {double($n) / $rate}]
    }

    # linearised in the frequency, the last column the slope of the sine
    set step Inf
    for {set k 0} {$k < $fit4_iterations} {incr k} {
        lassign [sine_columns $count $rate $frequency] cosines sines
        set slopes {}
        foreach t $times x $cosines y $sines {
            lappend slopes [expr {$t * ($b * $x - $a * $y)}]
        }
        lassign [least_squares $cosines $sines $samples $slopes] a b c omega_step
        set step [expr {$omega_step / (2.0 * acos(-1.0))}]
        set frequency [expr {$frequency + $step}]
        if {!($frequency > 0 && $frequency < 0.5 * $rate)} {
            error "sndr: four-parameter fit left the band, frequency\
                [format %.6g $frequency] Hz after step [expr {$k + 1}]"
        }
    }
    if {abs($step) > $fit4_step_limit * $frequency} {
        error "sndr: four-parameter fit has not settled after\
            $fit4_iterations steps, last step [format %.3g $step] Hz"
    }

    set result [fit3 $samples $rate $frequency]
    dict set result frequency $frequency
    return $result
}

# ----------------------------------------------------------------------------
# Band power
# ----------------------------------------------------------------------------

# One-sided power from the DFT bins k*rate/N inside [f_low, f_high], both
# ends included and DC left out.  A sine of amplitude A on a bin gives
# A^2/2.
proc ::asdm::sndr::band_power {samples rate f_low f_high} {
    check_samples $samples 2
    check_positive rate $rate
    foreach {name value} [list "band low edge" $f_low "band high edge" $f_high] {
        if {![is_number $value] || $value < 0} {
            error "sndr: $name '$value' is not a number at or above zero"
        }
    }
    if {$f_high < $f_low} {
        error "sndr: band $f_low Hz to $f_high Hz is empty"
    }
    if {$f_high > 0.5 * $rate} {
        error "sndr: band edge $f_high Hz lies above half the rate $rate Hz"
    }
    set count [llength $samples]

    # bins in the band, edges allowed for rounding
    set resolution [expr {double($rate) / $count}]
    set first [expr {max(1, int(ceil($f_low / $resolution - 1e-9)))}]
    set last [expr {int(floor($f_high / $resolution + 1e-9))}]
    if {$last < $first} {
        error "sndr: no DFT bin between $f_low Hz and $f_high Hz at\
            [format %.6g $resolution] Hz a bin"
    }

    # The Goertzel recursion runs on the samples less their mean, which lies
    # in no bin of the band, because a large mean costs it accuracy at the
    # lowest bins.
    set mean 0.0
    foreach x $samples {
        set mean [expr {$mean + $x}]
    }
    set mean [expr {$mean / $count}]
    set centred {}
    foreach x $samples {
        lappend centred [expr {$x - $mean}]
    }

    # odd first sample alone, the rest in pairs
    set pairs $centred
    if {$count % 2} {
        set pairs [lrange $centred 1 end]
    }
    set power 0.0
    for {set k $first} {$k <= $last} {incr k} {
        set coefficient [expr {2.0 * cos(2.0 * acos(-1.0) * $k / $count)}]
        set s1 [expr {$count % 2 ? [lindex $centred 0] : 0.0}]
        set s2 0.0
        foreach {x y} $pairs {
            set s2 [expr {$x + $coefficient * $s1 - $s2}]
            set s1 [expr {$y + $coefficient * $s2 - $s1}]
        }
        set weight [expr {2 * $k == $count ? 1.0 : 2.0}]
        set power [expr {$power + $weight \
            * ($s1 * $s1 + $s2 * $s2 - $coefficient * $s1 * $s2)}]
    }
    return [expr {$power / (double($count) * $count)}]
}

# ----------------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------------

proc ::asdm::sndr::residue {samples fitted} {
    set result {}
    foreach x $samples y $fitted {
        lappend result [expr {$x - $y}]
    }
    return $result
}

# SNDR of a tone at a known frequency against the residue in the band,
# with an estimate of the in-band noise added as power.  The
# four-parameter figure takes its own amplitude as well as its own residue,
# so that it checks the whole of the three-parameter one.
proc ::asdm::sndr::measure {samples rate frequency {f_low 0.5} {f_high 30} {noise_power 0}} {
    check_samples $samples
    check_positive rate $rate
    check_positive frequency $frequency
    check_positive "band low edge" $f_low
    check_positive "band high edge" $f_high
    if {![is_number $noise_power] || $noise_power < 0} {
        error "sndr: noise power '$noise_power' is negative or not a number"
    }
    if {$frequency < $f_low || $frequency > $f_high} {
        error "sndr: tone at $frequency Hz lies outside the band\
            $f_low Hz to $f_high Hz"
    }
    set count [llength $samples]
    set span [expr {$count / double($rate)}]
    if {$span * $f_low < 1.0 - 1e-9} {
        error "sndr: record of $count samples ([format %.6g $span] s) is too\
            short for a band starting at $f_low Hz, which needs\
            [expr {int(ceil($rate / double($f_low) - 1e-9))}] samples"
    }

    # fits
    set fit [fit3 $samples $rate $frequency]
    set amplitude [dict get $fit amplitude]
    set scale 0.0
    foreach x $samples {
        set scale [expr {max($scale, abs($x))}]
    }
    if {$amplitude <= 1e-9 * $scale} {
        error "sndr: fitted amplitude at $frequency Hz is zero, the samples\
            hold no tone"
    }
    set check [refine $samples $rate $frequency $fit]

    # powers
    set signal [expr {0.5 * $amplitude * $amplitude}]
    set signal_4p [expr {0.5 * [dict get $check amplitude] ** 2}]
    set residue [band_power [residue $samples [dict get $fit fitted]] $rate $f_low $f_high]
    set residue_4p [band_power [residue $samples [dict get $check fitted]] \
        $rate $f_low $f_high]
    foreach value [list $residue $residue_4p] {
        if {$value + $noise_power <= 0} {
            error "sndr: no residue and no noise in the band, the SNDR is unbounded"
        }
    }
    return [dict create \
        sndr_db          [expr {10.0 * log10($signal / ($residue + $noise_power))}] \
        sndr_4p_db       [expr {10.0 * log10($signal_4p / ($residue_4p + $noise_power))}] \
        signal_power     $signal \
        residue_power    $residue \
        noise_power      $noise_power \
        amplitude        $amplitude \
        phase            [dict get $fit phase] \
        offset           [dict get $fit offset] \
        frequency_4p     [dict get $check frequency] \
        amplitude_4p     [dict get $check amplitude] \
        residue_power_4p $residue_4p]
}

package provide asdm::sndr 1.0
