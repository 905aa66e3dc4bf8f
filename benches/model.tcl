#!/usr/bin/env tclsh
# ============================================================================
# model.tcl  block runs, fit, and the model against the transistors
# ============================================================================

set here [file dirname [info script]]
set root [file normalize [file join $here ..]]
source [file join $root tcl spice.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl sndr.tcl]
source [file join $root model fit.tcl]

# DC points of the comparison, codes {FREQ BAL}: the nominal pair and a
# pair far from it, both codes moved
set levels     {-0.01 0.0 0.01}
set code_pairs {{6 16} {13 6}}

# codes of the bias block's runs, enough for the linear code laws
set bal_codes  {0 8 16 24 31}
set freq_codes {0 3 6 9 12 15}

# ----------------------------------------------------------------------------
# Circuits
# ----------------------------------------------------------------------------

proc block_circuit {title fixture params} {
    global env root
    set text "$title\n.include $env(SIGNOFF_HEADER)\n"
    append text ".temp $env(SIGNOFF_TEMP)\n.param vdd=$env(SIGNOFF_VDD)\n"
    dict for {name value} $params {
        append text ".param $name=$value\n"
    }
    append text ".include $env(SIGNOFF_NETLIST)\n"
    append text ".include [file join $root benches $fixture]\n"
    append text ".options sparse\n.end\n"
    return $text
}

# Scalars printed by ngspice as 'name = value'.
proc printed {session names} {
    set text [::asdm::spice::command $session "print [join $names]"]
    set values {}
    foreach name $names {
        set pattern "^[string map {( \\( ) \\) . \\.} $name]\\s*=\\s*(\\S+)"
        if {![regexp -line -nocase $pattern $text -> value]
                || ![::asdm::linear::is_finite $value]} {
            error "model: ngspice printed no value of $name"
        }
        lappend values $value
    }
    return $values
}

# ----------------------------------------------------------------------------
# Trip point of the first stage
# ----------------------------------------------------------------------------

proc trip_point {session vdd} {
    set low [format %.4g [expr {0.3 * $vdd}]]
    set high [format %.4g [expr {0.7 * $vdd}]]
    ::asdm::spice::command $session "destroy all" "dc vpref $low $high 2m"
    set text [::asdm::spice::command $session \
        "meas dc trip when v(yref)=[format %.4g [expr {0.5 * $vdd}]] cross=1"]
    if {![regexp -line {^trip\s*=\s*(\S+)} $text -> trip]
            || ![::asdm::linear::is_finite $trip]} {
        error "model: the reference copy's y never crossed vdd/2"
    }
    ::asdm::spice::command $session "destroy all"
    return $trip
}

# ----------------------------------------------------------------------------
# Bias block over the codes, the OTA's transfer and the noise
# ----------------------------------------------------------------------------

# Iup and Idown of the source copies at one pair of codes.  Each code
# change needs a fresh operating point, because a DC sweep across the
# codes falls back to gmin stepping at every step anyway.
proc source_currents {session freq bal} {
    ::asdm::spice::command $session "alter vfreq dc = $freq" \
        "alter vbal dc = $bal" "op"
    set currents [printed $session {i(vsense_up) i(vsense_down)}]
    ::asdm::spice::command $session "destroy all"
    return $currents
}

# OTA output current over -15 mV to +15 mV with its output at level.
proc ota_sweep {session dir name freq level} {
    ::asdm::spice::command $session "alter vfreq dc = $freq" "alter vbal dc = 16" \
        "alter vout dc = [format %.6g $level]" \
        "dc vdiff -0.015 0.015 0.001" "wrdata $name.txt i(vsense_ota)" "destroy all"
    set table [::asdm::wave::read_table [file join $dir $name.txt] v-sweep]
    return [list [dict get $table v-sweep] [::asdm::wave::column $table i(vsense_ota)]]
}

# Sources over the codes with each held at the mean of p in its phase,
# the OTA at both means, the OTA at a second FREQ code and the noise.
proc block_runs {session dir charge discharge} {
    global bal_codes freq_codes
    ::asdm::spice::command $session \
        "alter vcharge dc = [format %.6g $charge]" \
        "alter vdischarge dc = [format %.6g $discharge]"
    set bal {}
    foreach code $bal_codes {
        dict set bal $code [source_currents $session 6 $code]
    }
    set freq [dict create 6 [dict get $bal 16]]
    foreach code $freq_codes {
        if {$code != 6} {
            dict set freq $code [source_currents $session $code 16]
        }
    }

    # OTA transfer at FREQ 6 in each phase, and at FREQ 15 between them
    lassign [ota_sweep $session $dir ota_charge 6 $charge] inputs charging
    lassign [ota_sweep $session $dir ota_discharge 6 $discharge] inputs discharging
    set middle [expr {0.5 * ($charge + $discharge)}]
    lassign [ota_sweep $session $dir ota_high 15 $middle] inputs high

    # in-band noise at the input, 0.5 Hz to 30 Hz, at FREQ 6
    ::asdm::spice::command $session "alter vfreq dc = 6" \
        "noise v(nnoise) vdiff dec 20 0.5 30" "setplot noise2"
    lassign [printed $session inoise_total] noise
    ::asdm::spice::command $session "destroy all"
    return [dict create bal $bal freq $freq inputs $inputs \
        charging $charging discharging $discharging high $high \
        noise_uvrms [expr {1e6 * $noise}]]
}

# ----------------------------------------------------------------------------
# Oscillator core on bench currents
# ----------------------------------------------------------------------------

# Each run sets the unit currents to multiples of one unit of the source
# block: equal currents, either side of them, and both lower, so the
# capacitance and both delays are fixed.  The run at equal currents also
# gives the mean of p in each phase.
proc oscillator_runs {session vdd trip unit} {
    global rerun_count
    set runs {}
    set index 0
    foreach {up_ratio down_ratio} {1.0 1.0  1.5 0.5  0.5 1.5  0.7 0.7} {
        set setup [list \
            "alter iup dc = [format %.6g [expr {$up_ratio * $unit}]]" \
            "alter idown dc = [format %.6g [expr {$down_ratio * $unit}]]" \
            "alter vunit dc = [format %.6g $trip]"]
        set name osc[incr index]
        set table [::asdm::spice::record_retried [list ::asdm::spice::cycle \
            $session $name $setup $vdd {v(y) v(vdd) v(p) i(vcopyup) i(vcopydn)}] \
            rerun_count]
        set cycle [::asdm::wave::cycles [::asdm::figures::edges $table] 0 1]
        lassign [lindex $cycle 0] rise fall next
        set times [::asdm::wave::column $table time]
        set up [::asdm::wave::average $times \
            [::asdm::wave::column $table i(vcopyup)] $fall $next]
        set down [::asdm::wave::average $times \
            [::asdm::wave::column $table i(vcopydn)] $rise $fall]
        lappend runs [dict create up [expr {4.0 * $up}] down [expr {4.0 * $down}] \
            t_low [expr {$next - $fall}] t_high [expr {$fall - $rise}]]
        if {$index == 1} {
            set p [::asdm::wave::column $table v(p)]
            set charge [::asdm::wave::average $times $p $fall $next]
            set discharge [::asdm::wave::average $times $p $rise $fall]
        }
    }
    return [list $runs $charge $discharge]
}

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

    # block runs: the trip point, the unit current there, the oscillator
    # on that current, then the sources and the OTA at the levels of p
    set oscillator [::asdm::spice::open_session [file join $folder oscillator] \
        [block_circuit "ASDM oscillator core on bench currents" model_osc.spice {}]]
    set trip [trip_point $oscillator $vdd]
    set blocks_dir [file join $folder blocks]
    set session [::asdm::spice::open_session $blocks_dir \
        [block_circuit "ASDM blocks at the levels of p" model_blocks.spice \
            [dict create trip $trip]]]
    lassign [source_currents $session 6 16] up down
    lassign [oscillator_runs $oscillator $vdd $trip [expr {0.125 * ($up + $down)}]] \
        runs p_charge p_discharge
    ::asdm::spice::close_session $oscillator
    set blocks [block_runs $session $blocks_dir $p_charge $p_discharge]
    ::asdm::spice::close_session $session

    # fit
    set sources [::asdm::fit::sources [dict get $blocks bal] [dict get $blocks freq]]
    set ota [::asdm::fit::ota [dict get $blocks inputs] [dict get $blocks charging] \
        [dict get $blocks discharging] [dict get $blocks high] 15]
    set charge [::asdm::fit::charge $vdd $runs]
    set parameters [dict merge \
        [dict create corner $corner vdd_fit $vdd temp_fit $env(SIGNOFF_TEMP) \
            iref_fit 1e-8 trip $trip noise_uvrms [dict get $blocks noise_uvrms]] \
        [dict remove $sources residue] [dict remove $ota residue] \
        [dict remove $charge residue]]
    set params [file join $folder asdm_$corner.par]
    ::asdm::fit::write_parameters $params $parameters [list \
        "asdm_$corner.par  model parameters at $corner" \
        "Generated by benches/model.tcl from block runs at $vdd V and\
            $env(SIGNOFF_TEMP) C." \
        "Written by make model-params, do not edit."]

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
