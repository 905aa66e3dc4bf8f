# ============================================================================
# model_fit.tcl  block runs and model fit at the run's corner
# ============================================================================

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl spice.tcl]
source [file join $root model fit.tcl]

# codes of the bias block's runs, enough for the linear code laws
set bal_codes  {0 8 16 24 31}
set freq_codes {0 3 6 9 12 15}

# Frequency at which the white current noise at p is read.  It lies above
# the flicker corner of every corner's spectrum and below the OTA's and the
# bias lines' poles, which roll the density off from a few kHz.  A lock to
# the clock is broken by phase that wanders over many cycles, so the level
# below the poles is the one that the seeded noise must carry.
set white_frequency 1e3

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

# One-sided density in A^2/Hz of the current into p in one phase, the
# OTA's output held at level, at white_frequency.  The spectrum is kept
# in phase_noise.txt.
proc white_density {session dir phase level} {
    global white_frequency
    ::asdm::spice::command $session "alter vout dc = [format %.6g $level]" \
        "noise v(n$phase) vdiff dec 10 1 100k" "setplot noise1" \
        "wrdata ${phase}_noise.txt onoise_spectrum" "destroy all"
    set table [::asdm::wave::read_table [file join $dir ${phase}_noise.txt] frequency]
    foreach frequency [dict get $table frequency] \
            amplitude [::asdm::wave::column $table onoise_spectrum] {
        if {abs($frequency / $white_frequency - 1.0) < 1e-3} {
            return [expr {$amplitude ** 2}]
        }
    }
    error "model: the $phase phase's noise spectrum has no point at $white_frequency Hz"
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

    # white current noise at p, each phase with its own source
    set charge_density [white_density $session $dir charge $charge]
    set discharge_density [white_density $session $dir discharge $discharge]
    return [dict create bal $bal freq $freq inputs $inputs \
        charging $charging discharging $discharging high $high \
        noise_uvrms [expr {1e6 * $noise}] \
        charge_density $charge_density discharge_density $discharge_density]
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
# Fit
# ----------------------------------------------------------------------------

# Block runs at the run's corner and the model fitted to them, written to
# asdm_CORNER.par in folder under the given comment lines.
proc fit_corner {folder comments} {
    global env
    set vdd $env(SIGNOFF_VDD)
    set corner $env(SIGNOFF_CORNER)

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
    set density [expr {0.5 * ([dict get $blocks charge_density] \
        + [dict get $blocks discharge_density])}]
    set parameters [dict merge \
        [dict create corner $corner vdd_fit $vdd temp_fit $env(SIGNOFF_TEMP) \
            iref_fit 1e-8 trip $trip noise_uvrms [dict get $blocks noise_uvrms] \
            noise_density $density] \
        [dict remove $sources residue] [dict remove $ota residue] \
        [dict remove $charge residue]]
    set params [file join $folder asdm_$corner.par]
    ::asdm::fit::write_parameters $params $parameters $comments
    return [dict create params $params parameters $parameters trip $trip \
        p_charge $p_charge p_discharge $p_discharge blocks $blocks \
        sources $sources ota $ota charge $charge]
}
