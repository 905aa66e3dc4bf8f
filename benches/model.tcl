#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  block runs, fit, and the model against the transistors
# ============================================================================

source [file join [file dirname [info script]] model_fit.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl sndr.tcl]

# DC points of the comparison, codes {FREQ BAL}: the nominal pair and a
# pair far from it, both codes moved
set levels     {-0.01 0.0 0.01}
set code_pairs {{6 16} {13 6}}

# ----------------------------------------------------------------------------
# Whole macro at DC inputs
# ----------------------------------------------------------------------------

proc transistor_points {dir} {
    global env levels code_pairs rerun_count
    set vdd $env(SIGNOFF_VDD)
    set session [::asdm::spice::open_session $dir \
        [::asdm::spice::dc_circuit $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) \
            $vdd $env(SIGNOFF_TEMP) 6 16]]
    set points {}
    set index 0
    foreach pair $code_pairs {
        lassign $pair freq bal
        foreach level $levels {
            set stats [::asdm::spice::dc_stats $session [format %02d [incr index]] \
                $level $freq $bal $vdd rerun_count]
            dict set points [list $freq $bal $level] \
                [list [dict get $stats duty] [dict get $stats freq]]
        }
    }
    ::asdm::spice::close_session $session
    return $points
}

# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

proc model_points {image dir params} {
    global levels code_pairs
    set points {}
    foreach pair $code_pairs {
        lassign $pair freq bal
        foreach level $levels {
            set point [::asdm::model::dc_point $image $dir $params $freq $bal $level]
            dict set points [list $freq $bal $level] \
                [list [dict get $point duty] [dict get $point freq]]
        }
    }
    return $points
}

# Duty of each point, keyed as the points.
proc duties {points} {
    dict map {point value} $points {lindex $value 0}
}

# Both sets of points, and the model's duty and frequency over the
# OTA's fitted range at the nominal codes, for the datasheet's curves.
proc write_curves {dir image params transistor model} {
    global code_pairs
    set channel [open [file join $dir points.txt] w]
    puts $channel "# freq bal vin_mv duty_transistor freq_transistor_khz\
        duty_model freq_model_khz"
    dict for {point value} $transistor {
        lassign $point freq bal level
        lassign $value duty frequency
        lassign [dict get $model $point] model_duty model_frequency
        puts $channel [format "%2d %2d %6.2f %.5f %.4f %.5f %.4f" $freq $bal \
            [expr {1e3 * $level}] $duty [expr {1e-3 * $frequency}] \
            $model_duty [expr {1e-3 * $model_frequency}]]
    }
    close $channel

    lassign [lindex $code_pairs 0] freq bal
    set channel [open [file join $dir curves.txt] w]
    puts $channel "# vin_mv duty_model freq_model_khz at FREQ $freq, BAL $bal"
    for {set step -15} {$step <= 15} {incr step} {
        set point [::asdm::model::dc_point $image [file join $dir curves] $params \
            $freq $bal [expr {1e-3 * $step}]]
        puts $channel [format "%6.2f %.5f %.4f" $step [dict get $point duty] \
            [expr {1e-3 * [dict get $point freq]}]]
    }
    close $channel
}

# SNDR of y for a 10 Hz, 20 mVpp input over 2 s of 1 ms frames.  The
# first frame starts 1 ms in, after the model's first cycles.  The noise
# estimate is referred to the duty by the tone's own gain.  The tone steps
# every 10 us, which moves it by at most 6 uV, and costs a fifth of the
# run that 1 us steps take.
proc tone_sndr {image dir params freq bal noise_v} {
    set amplitude 0.01
    set tone 10.0
    set frame 1e-3
    set count 2000
    set edges_path [file join $dir tone.edges]
    set stop [expr {($count + 2) * $frame}]
    ::asdm::model::run $image $dir [list +params=$params +freq=$freq +bal=$bal \
        +tone_amplitude=$amplitude +tone_frequency=$tone +tone_step=10e-6 \
        +stop=$stop +edges=$edges_path]
    set samples [::asdm::sndr::frames [::asdm::sndr::read_edges $edges_path] \
        $frame $frame $count $stop]
    set rate [expr {1.0 / $frame}]
    set bare [::asdm::sndr::measure $samples $rate $tone]
    set gain [expr {[dict get $bare amplitude] / $amplitude}]
    set noise_power [expr {($noise_v * $gain) ** 2}]
    set result [::asdm::sndr::measure $samples $rate $tone 0.5 30 $noise_power]
    dict set result sndr_model_db [dict get $bare sndr_db]
    dict set result gain_per_v $gain
    set channel [open [file join $dir frames.txt] w]
    foreach sample $samples {
        puts $channel $sample
    }
    close $channel
    return $result
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

proc main {} {
    global env root rerun_count code_pairs
    ::asdm::spice::require_env model {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR
        SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}
    set folder $env(SIGNOFF_DIR)
    set vdd $env(SIGNOFF_VDD)
    set corner $env(SIGNOFF_CORNER)
    set rerun_count 0

    # block runs and fit
    set fit [fit_corner $folder [list \
        "asdm_$corner.par  model parameters at $corner" \
        "Generated by benches/model.tcl from block runs at $vdd V and\
            $env(SIGNOFF_TEMP) C." \
        "Written by make model-params, do not edit."]]
    foreach name {params blocks sources ota charge trip p_charge p_discharge} {
        set $name [dict get $fit $name]
    }

    # transistors and model at the same DC points
    set transistor [transistor_points [file join $folder macro]]
    set image [::asdm::model::build [file join $folder build]]
    set model [model_points $image [file join $folder runs] $params]
    set duty_error [::asdm::figures::largest_difference [duties $transistor] \
        [duties $model]]
    write_curves $folder $image $params $transistor $model

    # production trim on the model, then the tone at its codes
    set codes [::asdm::trim::search \
        [::asdm::model::measurement $image [file join $folder trim] $params]]
    set sndr [tone_sndr $image [file join $folder tone] $params \
        [dict get $codes freq] [dict get $codes bal] \
        [expr {1e-6 * [dict get $blocks noise_uvrms]}]]

    lassign [lindex $code_pairs 0] freq bal
    set slope [expr {([lindex [dict get $model [list $freq $bal 0.01]] 0] \
        - [lindex [dict get $model [list $freq $bal -0.01]] 0]) / 0.02}]
    return [dict create \
        duty_error       $duty_error \
        sndr_db          [dict get $sndr sndr_db] \
        sndr_model_db    [dict get $sndr sndr_model_db] \
        sndr_4p_db       [dict get $sndr sndr_4p_db] \
        noise_estimate_uvrms [dict get $blocks noise_uvrms] \
        noise_p_pa_rthz  [expr {1e12 * sqrt([dict get $fit parameters noise_density])}] \
        slope_per_v      $slope \
        model_freq_code  [dict get $codes freq] \
        model_bal_code   [dict get $codes bal] \
        trip_v           $trip \
        p_charge_v       $p_charge \
        p_discharge_v    $p_discharge \
        gm_ns            [expr {1e9 * [dict get $ota ota_g1]}] \
        c3_ff            [expr {1e15 * [dict get $charge c3]}] \
        tau_up_ns        [expr {1e9 * [dict get $charge tau_up]}] \
        tau_down_ns      [expr {1e9 * [dict get $charge tau_down]}] \
        fit_sources_pct  [expr {100 * [dict get $sources residue]}] \
        fit_ota_pct      [expr {100 * [dict get $ota residue]}] \
        fit_charge_pct   [expr {100 * [dict get $charge residue]}] \
        model_reruns     $rerun_count]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} figures]} {
        puts stderr "model: $figures"
        exit 1
    }
    puts stderr "model: sndr_db adds the in-band noise of the OTA, the sources\
        and the bias from .noise as power, an estimate, because ngspice's\
        devices are silent in a transient"
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
