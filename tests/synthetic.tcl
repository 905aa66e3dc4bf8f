# ============================================================================
# synthetic.tcl  synthetic modulator and pulse trains with known answers
# ============================================================================

namespace eval ::synthetic {
    variable edge 10e-9
}

# Charge-balance modulator: T_low = Q/(Iup + i), T_high = Q/(Idown - i),
# with i = Gm*(vin - vos).  The codes move the currents as the macro does,
# Gm included, because every current derives from the master current.
proc ::synthetic::modulator {args} {
    set model [dict create \
        q          120e-15 \
        im         10e-9 \
        gm         540e-9 \
        vos        0.0 \
        ic_ratio   1.22 \
        bal_ratio  0.054]
    foreach {name value} $args {
        dict set model [string trimleft $name -] $value
    }
    return $model
}

proc ::synthetic::phases {model freq bal vin} {
    dict with model {
        set master [expr {(27 + $freq) / 32.0 * $im}]
        set sum [expr {2.0 * $ic_ratio * $master}]
        set difference [expr {($bal - 16) * $bal_ratio * $master}]
        set up [expr {0.5 * ($sum - $difference)}]
        set down [expr {0.5 * ($sum + $difference)}]
        set i [expr {$gm * $master / $im * ($vin - $vos)}]
        set t_low [expr {$q / ($up + $i)}]
        set t_high [expr {$q / ($down - $i)}]
    }
    return [dict create t_low $t_low t_high $t_high]
}

# A waveform table as ngspice wrdata gives it.  Each segment is
# {duration vid vdd t_high t_low}; y starts low and rises after t_low.
# The supply current is a constant draw from vsup.
proc ::synthetic::table {segments {current 100e-9}} {
    variable edge
    set times {}
    set y {}
    set vid {}
    set supply {}
    set t 0.0
    set state low
    set phase_end 0.0
    set first 1
    foreach segment $segments {
        lassign $segment duration level vdd t_high t_low
        set stop [expr {$t + $duration}]
        if {$first} {
            set phase_end $t_low
            set first 0
        }
        lappend times $t
        lappend y [expr {$state eq "high" ? $vdd : 0.0}]
        lappend vid $level
        lappend supply $vdd
        while {$phase_end < $stop} {
            set value [expr {$state eq "high" ? $vdd : 0.0}]
            lappend times $phase_end
            lappend y $value
            lappend vid $level
            lappend supply $vdd
            if {$state eq "high"} {
                set state low
                set next $t_low
            } else {
                set state high
                set next $t_high
            }
            set value [expr {$state eq "high" ? $vdd : 0.0}]
            lappend times [expr {$phase_end + $edge}]
            lappend y $value
            lappend vid $level
            lappend supply $vdd
            set phase_end [expr {$phase_end + $edge + $next}]
        }
        if {$stop - $edge > [lindex $times end]} {
            lappend times [expr {$stop - $edge}]
            lappend y [expr {$state eq "high" ? $vdd : 0.0}]
            lappend vid $level
            lappend supply $vdd
        }
        set t $stop
    }
    set draw {}
    foreach v $supply {
        lappend draw [expr {-$current}]
    }
    return [dict create time $times v(y) $y v(vid) $vid v(vdd) $supply i(vsup) $draw]
}

# Writes a table as an ngspice wrdata file.
proc ::synthetic::write_wrdata {path table} {
    set channel [open $path w]
    set names [dict keys $table]
    puts $channel " [join $names {  }]"
    set count [llength [dict get $table time]]
    for {set k 0} {$k < $count} {incr k} {
        set row {}
        foreach name $names {
            lappend row [format %.8e [lindex [dict get $table $name] $k]]
        }
        puts $channel " [join $row {  }]"
    }
    close $channel
}
