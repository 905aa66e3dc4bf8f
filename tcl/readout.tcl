# ============================================================================
# readout.tcl  read-out samples against the edges that made them
# ============================================================================

package require Tcl 8.6

if {[info commands ::asdm::sndr::band_power] eq ""} {
    source [file join [file dirname [info script]] sndr.tcl]
}

namespace eval ::asdm::readout {
    # window of the ones count and total decimation, the RTL's defaults
    variable window 64
    variable ratio  16384

    # The last window in a sample ends this many windows before the window
    # in whose first clock the sample is strobed: one for the hold, one for
    # the combs' clock and two for the integrators' own registers.
    variable lag 4

    # Window m counts y as sampled at clock edges m*W - 1 to m*W + W - 2,
    # edge 1 being the first rising edge after reset, because the
    # synchroniser's two flops delay y by two edges.  The sample of edge n
    # stands for y over the clock period that ends at edge n.
    variable sync 2
}

# ----------------------------------------------------------------------------
# Files of the testbench
# ----------------------------------------------------------------------------

proc ::asdm::readout::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "readout: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc ::asdm::readout::read_lines {path} {
    return [split [string trimright [read_text $path] \n] \n]
}

# Edges of y as a flat list of times in fs and levels, from the
# testbench's lines of a time in fs and a level.
proc ::asdm::readout::read_edges {path} {
    set text [read_text $path]
    if {![regexp {^([1-9][0-9]* [01]\n)+$} $text]} {
        regexp -line -indices {^(?![1-9][0-9]* [01]$).*$} $text where
        set row [regexp -all \n [string range $text 0 [lindex $where 0]]]
        error "readout: $path line [expr {$row + 1}] is not 'TIME_FS LEVEL'"
    }
    set edges [split [string map {\n " "} [string trimright $text \n]] " "]
    set previous 0
    set previous_level {}
    set row 0
    foreach {time level} $edges {
        incr row
        if {$time <= $previous || $level eq $previous_level} {
            error "readout: $path line $row does not follow the edge before it"
        }
        set previous $time
        set previous_level $level
    }
    return $edges
}

# The same edges with their times in seconds, as ::asdm::sndr takes them.
proc ::asdm::readout::in_seconds {edges} {
    set result {}
    foreach {time level} $edges {
        lappend result [expr {1e-15 * $time}] $level
    }
    return $result
}

# Strobes of sample_valid with their samples and periods, and the clock
# period and first clock edge in fs.
proc ::asdm::readout::read_samples {path} {
    set result [dict create strobes {} samples {} periods {}]
    set row 0
    foreach line [read_lines $path] {
        incr row
        if {[regexp {^# (clock_period_fs|first_edge_fs) ([0-9]+)$} $line -> name value]} {
            dict set result $name $value
        } elseif {[regexp {^([0-9]+) (-?[0-9]+) ([0-9]+)$} $line -> strobe sample period]} {
            dict lappend result strobes $strobe
            dict lappend result samples $sample
            dict lappend result periods $period
        } else {
            error "readout: $path line $row is not 'EDGE SAMPLE PERIOD': '$line'"
        }
    }
    foreach name {clock_period_fs first_edge_fs} {
        if {![dict exists $result $name]} {
            error "readout: $path has no $name line"
        }
    }
    if {[llength [dict get $result strobes]] == 0} {
        error "readout: $path holds no samples"
    }
    return $result
}

# ----------------------------------------------------------------------------
# Filter
# ----------------------------------------------------------------------------

# Taps of ((1 - z^-K)/(1 - z^-1))^3, which are symmetric and sum to K^3.
proc ::asdm::readout::taps {k} {
    set taps {}
    for {set j 0} {$j <= 3 * $k - 3} {incr j} {
        if {$j < $k} {
            set tap [expr {($j + 1) * ($j + 2) / 2}]
        } elseif {$j < 2 * $k} {
            set tap [expr {(($j + 1) * ($j + 2) - 3 * ($j - $k + 1) * ($j - $k + 2)) / 2}]
        } else {
            set tap [expr {(3 * $k - 1 - $j) * (3 * $k - 2 - $j) / 2}]
        }
        lappend taps $tap
    }
    return $taps
}

# Ones count and high time in fs of each window from 0 to count - 1, and
# the windows that hold an edge of y on a clock edge, whose sample the
# simulator may take either way.
proc ::asdm::readout::windows {edges first_edge period count} {
    variable window
    variable sync
    set high_closed 0
    set ones_closed 0
    set level [expr {1 - [lindex $edges 1]}]
    set rise {}
    set highs {}
    set ones {}
    set ties {}
    set index 0
    set edge_count [llength $edges]
    set previous_high {}
    set previous_ones {}
    for {set m 0} {$m <= $count} {incr m} {
        set boundary [expr {$first_edge + ($m * $window - $sync - 1) * $period}]
        while {$index < $edge_count && [lindex $edges $index] <= $boundary} {
            set time [lindex $edges $index]
            set next [lindex $edges [expr {$index + 1}]]
            incr index 2
            set offset [expr {$time - $first_edge}]
            if {$offset >= 0 && $offset % $period == 0} {
                lappend ties [expr {($offset / $period + $sync) / $window}]
            }
            if {$next == $level} {
                continue
            }
            if {$next} {
                set rise $time
            } elseif {$rise ne ""} {
                incr high_closed [expr {$time - $rise}]
                incr ones_closed [expr {($time < $first_edge ? 0
                        : ($time - $first_edge) / $period + 1)
                    - ($rise < $first_edge ? 0 : ($rise - $first_edge) / $period + 1)}]
            }
            set level $next
        }
        set high $high_closed
        set count_ones $ones_closed
        if {$level && $rise ne ""} {
            incr high [expr {$boundary - $rise}]
            incr count_ones [expr {($boundary < $first_edge ? 0
                    : ($boundary - $first_edge) / $period + 1)
                - ($rise < $first_edge ? 0 : ($rise - $first_edge) / $period + 1)}]
        }
        if {$m > 0} {
            lappend highs [expr {$high - $previous_high}]
            lappend ones [expr {$count_ones - $previous_ones}]
        }
        set previous_high $high
        set previous_ones $count_ones
    }
    return [list $ones $highs $ties]
}

# The read-out's samples against the edges of y.  Each strobed sample is
# compared exactly with the read-out's own filter run on y as sampled at
# the clock edges, and the duty of the same windows is taken from the
# exact high times.  Returns the count of samples compared, the count
# that differ, the first that differs, the count left out on a tie, and
# the read-out's and the exact duty of each compared sample.
proc ::asdm::readout::compare {records edges} {
    variable window
    variable ratio
    variable lag
    set k [expr {$ratio / $window}]
    set full [expr {$window * $k ** 3}]
    set shift [expr {round(log($full) / log(2.0)) - 16}]
    set taps [taps $k]
    set span [expr {3 * $k - 3}]
    set period [dict get $records clock_period_fs]
    set strobes [dict get $records strobes]

    set last [expr {[lindex $strobes end] / $window - $lag}]
    lassign [windows $edges [dict get $records first_edge_fs] $period [expr {$last + 1}]] \
        ones highs ties
    set compared 0
    set differ 0
    set first_difference {}
    set skipped 0
    set duties {}
    set exact {}
    foreach strobe $strobes code [dict get $records samples] {
        if {$strobe % $window != 0} {
            error "readout: sample strobed at clock edge $strobe, not in a window's first clock"
        }
        set end [expr {$strobe / $window - $lag}]
        set start [expr {$end - $span}]
        if {$start < 0} {
            error "readout: sample strobed at clock edge $strobe reaches back before reset"
        }
        set tied 0
        foreach tie $ties {
            if {$tie >= $start && $tie <= $end} {
                set tied 1
            }
        }
        if {$tied} {
            incr skipped
            continue
        }

        # the taps are symmetric, so the oldest window takes the first
        set value 0
        set time 0
        foreach tap $taps one [lrange $ones $start $end] high [lrange $highs $start $end] {
            incr value [expr {$tap * $one}]
            incr time [expr {$tap * $high}]
        }
        if {$shift >= 0} {
            set scaled [expr {($value - $full / 2) >> $shift}]
        } else {
            set scaled [expr {($value - $full / 2) << -$shift}]
        }
        set expect [expr {max(-32768, min(32767, $scaled))}]
        incr compared
        if {$code != $expect} {
            incr differ
            if {$first_difference eq ""} {
                set first_difference "clock edge $strobe: $code, expected $expect"
            }
        }
        lappend duties [expr {($code + 0.5) / 65536.0 + 0.5}]
        lappend exact [expr {double($time) / $period / $full}]
    }
    return [dict create compared $compared differ $differ first_difference $first_difference \
        skipped $skipped duties $duties exact $exact]
}

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# Rms of a sequence over the band from DC to f_high, the mean included.
proc ::asdm::readout::band_rms {values rate f_high} {
    set count [llength $values]
    set mean [expr {[::tcl::mathop::+ {*}$values] / double($count)}]
    set power [::asdm::sndr::band_power $values $rate 0 $f_high]
    return [expr {sqrt($mean * $mean + $power)}]
}

# Inputs between v_low and v_high at which the model's noiseless period is
# a whole number of clock periods, as a list of {input clocks}.  The period
# is scanned in steps and each crossing is bisected.
proc ::asdm::readout::lock_points {params freq bal clock_period v_low v_high {step 1e-5}} {
    set points {}
    set previous_v {}
    set previous_n {}
    for {set v $v_low} {$v <= $v_high + 1e-12} {set v [expr {$v + $step}]} {
        set n [clocks $params $freq $bal $v $clock_period]
        if {$previous_v ne ""} {
            set low [expr {min($previous_n, $n)}]
            set high [expr {max($previous_n, $n)}]
            for {set whole [expr {int(floor($low)) + 1}]} {$whole <= $high} {incr whole} {
                lappend points [list [bisect $params $freq $bal $clock_period $whole \
                    $previous_v $v] $whole]
            }
        }
        set previous_v $v
        set previous_n $n
    }
    return $points
}

proc ::asdm::readout::clocks {params freq bal vin clock_period} {
    set times [::asdm::model::half_periods $params $freq $bal $vin]
    expr {([dict get $times t_low] + [dict get $times t_high]) / $clock_period}
}

proc ::asdm::readout::bisect {params freq bal clock_period whole a b} {
    set fa [expr {[clocks $params $freq $bal $a $clock_period] - $whole}]
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {0.5 * ($a + $b)}]
        set fm [expr {[clocks $params $freq $bal $middle $clock_period] - $whole}]
        if {($fm < 0) == ($fa < 0)} {
            set a $middle
            set fa $fm
        } else {
            set b $middle
        }
    }
    return [expr {0.5 * ($a + $b)}]
}

package provide asdm::readout 1.0
