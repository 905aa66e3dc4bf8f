# ============================================================================
# model.tcl  builds and runs the SystemVerilog model of the macro
# ============================================================================

package require Tcl 8.6

if {[info commands ::asdm::wave::stats] eq ""} {
    source [file join [file dirname [info script]] wave.tcl]
}

namespace eval ::asdm::model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {model/asdm.sv model/asdm_tb.sv}
    variable runs 0

    # Verilator's build is almost all C++ of its own runtime, which -O0
    # compiles in two thirds of the default -Os time.
    variable verilator_make {OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0}
}

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

# Compiles the model and its testbench into dir and returns the command
# prefix that runs the image.  A bench of its own is a dict of its top
# module (top), its sources beside the model (sources) and, optionally,
# the top's parameters (parameters, a dict) and Verilator's make flags
# (make).
proc ::asdm::model::build {dir {simulator icarus} {bench {}}} {
    variable root
    variable sources
    variable verilator_make

    set top asdm_tb
    set files $sources
    set make $verilator_make
    set parameters {}
    if {[dict size $bench] > 0} {
        set top [dict get $bench top]
        set files [concat [lindex $sources 0] [dict get $bench sources]]
        if {[dict exists $bench make]} {
            set make [dict get $bench make]
        }
        if {[dict exists $bench parameters]} {
            set parameters [dict get $bench parameters]
        }
    }
    set paths [lmap source $files {file join $root $source}]
    file mkdir $dir
    set dir [file normalize $dir]

    # The read-out's RTL carries no time unit of its own.
    switch -- $simulator {
        icarus {
            set tool iverilog
            set image [file join $dir $top.vvp]
            set command [list iverilog -g2012 -Wall -Wno-timescale \
                -I [file join $root model] -s $top -o $image]
            dict for {name value} $parameters {
                lappend command -P$top.$name=$value
            }
            lappend command {*}$paths
            set prefix [list vvp -n $image]
        }
        verilator {
            set tool verilator
            set build [file join $dir verilator]
            set image [file join $build $top]
            set command [list verilator --binary --timing --timescale 1ns/1fs -j 1 \
                -I[file join $root model] --Mdir $build --top-module $top -o $top \
                -MAKEFLAGS $make]
            dict for {name value} $parameters {
                lappend command -G$name=$value
            }
            lappend command {*}$paths
            set prefix [list $image]
        }
        default {
            error "model: unknown simulator '$simulator' (icarus or verilator)"
        }
    }
    if {[auto_execok $tool] eq ""} {
        error "model: $tool is not on PATH"
    }

    set log [file join $dir $simulator-build.log]
    file delete $image
    if {[catch {exec {*}$command >& $log} message]} {
        error "model: $simulator build failed ($message):\n[read_text $log]"
    }
    if {![file exists $image]} {
        error "model: $simulator build left no $image:\n[read_text $log]"
    }
    return $prefix
}

proc ::asdm::model::read_text {path} {
    if {![file readable $path]} {
        return "(no file $path)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# Runs the image once with the given plusargs and returns the edges file.
# Without +edges= among them, the edges go to a new file in dir.
proc ::asdm::model::run {image dir plusargs} {
    variable runs

    file mkdir $dir
    set name run[incr runs]
    set index [lsearch -glob $plusargs +edges=*]
    if {$index >= 0} {
        set edges [string range [lindex $plusargs $index] 7 end]
    } else {
        set edges [file join $dir $name.edges]
        lappend plusargs +edges=$edges
    }
    file delete $edges

    set log [file join $dir $name.log]
    set failed [catch {exec {*}$image {*}$plusargs >& $log} message]
    set text [read_text $log]
    if {$failed} {
        error "model: [lindex $image end] failed ($message):\n$text"
    }

    # Icarus prints FATAL: and ERROR:, Verilator %Fatal: and %Error:.
    set pattern {^(\[[0-9]+\] )?(FATAL|ERROR|%Fatal|%Error|VVP ERROR)}
    if {[regexp -line -- $pattern $text]} {
        error "model: [lindex $image end] reported an error:\n$text"
    }
    if {![file exists $edges]} {
        error "model: [lindex $image end] wrote no $edges:\n$text"
    }
    return $edges
}

# Edges of y as a dict of rise and fall time lists, as ::asdm::wave::cycles
# takes them.
proc ::asdm::model::read_edges {path} {
    set rises {}
    set falls {}
    set row 0
    foreach line [split [string trim [read_text $path]] \n] {
        incr row
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
                || [lindex $line 1] ni {0 1}} {
            error "model: $path line $row is not 'TIME LEVEL': '$line'"
        }
        lassign $line time level
        if {$level} {
            lappend rises $time
        } else {
            lappend falls $time
        }
    }
    return [dict create rise $rises fall $falls]
}

# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

# DC input for periods whole periods after the first one.  The dict holds
# t_low and t_high in s, duty and freq in Hz, as ::asdm::trim::measure
# takes them.
proc ::asdm::model::dc_point {image dir params freq bal vin {periods 20}} {
    set plusargs [list +params=$params +freq=$freq +bal=$bal +vin=$vin \
        +periods=[expr {$periods + 2}]]
    set edges [read_edges [run $image $dir $plusargs]]
    set window [::asdm::wave::window $edges 0.0 1 $periods]
    set stats [::asdm::wave::stats [::asdm::wave::cycles $edges {*}$window]]
    return [dict create \
        t_low   [dict get $stats t_low] \
        t_high  [dict get $stats t_high] \
        duty    [dict get $stats duty] \
        freq    [dict get $stats freq] \
        periods [dict get $stats count]]
}

# Command prefix for ::asdm::trim::search, which appends FREQ and BAL.
proc ::asdm::model::measurement {image dir params {periods 4}} {
    return [list ::asdm::model::trim_point $image $dir $params $periods]
}

proc ::asdm::model::trim_point {image dir params periods freq bal} {
    dc_point $image $dir $params $freq $bal 0.0 $periods
}

# ----------------------------------------------------------------------------
# Charge form
# ----------------------------------------------------------------------------

# Noiseless half periods of the model at the file's fitted supply and
# reference current, from the parameters as ::asdm::model::parameters
# reads them.  The dict holds t_low and t_high in s and the phase currents
# i_charge and i_discharge in A.
proc ::asdm::model::half_periods {params freq bal vin} {
    dict with params {
        set m      [expr {($freq_offset + $freq) / ($freq_offset + 6.0)}]
        set m_ota  [expr {($ota_freq_offset + $freq) / ($ota_freq_offset + 6.0)}]
        set up     [expr {$m * ($up_center + $up_step * ($bal - 16.0))}]
        set down   [expr {$m * ($down_center + $down_step * ($bal - 16.0))}]
        set v      [expr {max(-$v_range, min($v_range, double($vin)))}]
        set ota    [expr {$m_ota * ($ota_i0 + $ota_g1 * $v + $ota_g2 * $v * $v
            + $ota_g3 * $v * $v * $v)}]
        set shift  [expr {$m_ota * $ota_shift}]
        set charge_current    [expr {$up + $ota + $shift}]
        set discharge_current [expr {$down - $ota + $shift}]
        set charge [expr {$c3 * $vdd_fit + $charge_current * $tau_up
            + $discharge_current * $tau_down}]
    }
    if {$charge_current <= 0 || $discharge_current <= 0} {
        error "model: a phase current is not positive at FREQ $freq, BAL $bal and $vin V"
    }
    return [dict create \
        t_low       [expr {$charge / $charge_current}] \
        t_high      [expr {$charge / $discharge_current}] \
        i_charge    $charge_current \
        i_discharge $discharge_current]
}

# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

# A parameter file as a dict, with the model's own rules: NAME VALUE lines,
# later words ignored, # lines skipped, corner a word and the rest numbers.
proc ::asdm::model::parameters {path} {
    set names {
        corner vdd_fit temp_fit iref_fit freq_offset
        up_center up_step down_center down_step
        ota_i0 ota_g1 ota_g2 ota_g3 ota_shift ota_freq_offset v_range
        c3 tau_up tau_down trip noise_uvrms noise_density
    }
    if {![file readable $path]} {
        error "model: cannot open parameter file '$path'"
    }
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set result {}
    set row 0
    foreach line [split [read_text $path] \n] {
        incr row
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
            continue
        }
        lassign $words name value
        if {$name ni $names} {
            error "model: $path line $row: unknown parameter '$name'"
        }
        if {[dict exists $result $name]} {
            error "model: $path line $row: '$name' given twice"
        }
        if {$name ne "corner" && ![regexp $number $value]} {
            error "model: $path line $row: '$value' is not a number for $name"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "model: $path: parameter '$name' is missing"
        }
    }
    return $result
}

package provide asdm::model 1.0
