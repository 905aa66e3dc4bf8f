#!/usr/bin/env tclsh
# ============================================================================
# readout.tcl  read-out on the model fitted at the run's corner
# ============================================================================

source [file join [file dirname [info script]] model_fit.tcl]
source [file join $root tcl trim.tcl]
source [file join $root tcl model.tcl]
source [file join $root tcl sndr.tcl]
source [file join $root tcl readout.tcl]

# tone of the SNDR run, as in the model bench, and its length in samples
set tone_amplitude 0.01
set tone_frequency 10.0
set tone_samples   500

# DC records: length in samples, and the seeds of the model's noise, one
# for each input of a run
set dc_samples 40
set dc_seed    1

# read-out clock, 4.096 MHz unless --clock HZ, with the decimation scaled
# to keep 250 S/s
set clock_hz 4.096e6

# Verilator's simulation at -O0 runs at a sixth of its -O1 speed, which
# costs more than -O1 adds to the build.
proc readout_bench {} {
    global root
    set sources [lmap path [lsort [glob -directory [file join $root rtl] *.sv]] {
        file join rtl [file tail $path]
    }]
    return [dict create top readout_tb sources [concat $sources benches/readout_tb.sv] \
        parameters [dict create R $::asdm::readout::ratio] \
        make {OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O1}]
}

proc set_clock {hz} {
    global clock_hz
    if {![string is double -strict $hz] || $hz <= 0} {
        error "readout: clock '$hz' is not a frequency"
    }
    set ratio [expr {round(16384 * $hz / 4.096e6)}]
    if {$ratio < 2 * $::asdm::readout::window || ($ratio & ($ratio - 1)) != 0
            || abs($ratio * 4.096e6 / $hz - 16384) > 1e-6} {
        error "readout: $hz Hz gives no power-of-two decimation for 250 S/s"
    }
    set clock_hz $hz
    set ::asdm::readout::ratio $ratio
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# One run of the read-out on the model, with the edges of y and the
# strobed samples compared.
proc readout_run {image dir name plusargs} {
    global clock_hz
    file mkdir $dir
    set samples_path [file join $dir $name.samples]
    set edges_path [file join $dir $name.edges]
    file delete $samples_path
    ::asdm::model::run $image $dir [concat $plusargs \
        [list +clock_hz=$clock_hz +samples_file=$samples_path +edges=$edges_path]]
    set records [::asdm::readout::read_samples $samples_path]
    set edges [::asdm::readout::read_edges $edges_path]
    set comparison [::asdm::readout::compare $records $edges]
    # The half period is rounded to whole fs, which moves the output rate by
    # less than 1e-8.  The nominal rate keeps 500 samples exactly 2 s long,
    # as the band's lowest bin of 0.5 Hz needs.
    dict set comparison rate [expr {$clock_hz / $::asdm::readout::ratio}]
    dict set comparison edges $edges
    return $comparison
}

# SNDR in 30 Hz of the read-out's samples of the tone, with the noise
# estimate referred to the duty by the tone's own gain, as the model
# bench adds it.  The model alone is measured on 1 ms frames of the same
# edges.
proc tone_run {image dir params freq bal noise_v} {
    global tone_amplitude tone_frequency tone_samples
    set run [readout_run $image $dir tone [list +params=$params +freq=$freq +bal=$bal \
        +tone_amplitude=$tone_amplitude +tone_frequency=$tone_frequency \
        +tone_step=10e-6 +samples=$tone_samples]]
    set rate [dict get $run rate]
    set samples [dict get $run duties]
    set bare [::asdm::sndr::measure $samples $rate $tone_frequency]
    set gain [expr {[dict get $bare amplitude] / $tone_amplitude}]
    set noise_power [expr {($noise_v * $gain) ** 2}]
    set chain [::asdm::sndr::measure $samples $rate $tone_frequency 0.5 30 $noise_power]

    set frame 1e-3
    set frames [::asdm::sndr::frames [::asdm::readout::in_seconds [dict get $run edges]] \
        $frame $frame 2000]
    set model [::asdm::sndr::measure $frames [expr {1.0 / $frame}] $tone_frequency]
    set model_gain [expr {[dict get $model amplitude] / $tone_amplitude}]
    set model_noise [::asdm::sndr::measure $frames [expr {1.0 / $frame}] $tone_frequency \
        0.5 30 [expr {($noise_v * $model_gain) ** 2}]]
    return [dict create \
        sndr_db         [dict get $chain sndr_db] \
        sndr_bare_db    [dict get $bare sndr_db] \
        sndr_model_db   [dict get $model_noise sndr_db] \
        gain_per_v      $gain \
        compared        [dict get $run compared] \
        differ          [dict get $run differ] \
        first_difference [dict get $run first_difference]]
}

# In-band error at each DC input, each run on its own seed with the
# model's noise on, input-referred through slope (duty per volt).
proc dc_runs {image dir params freq bal inputs slope} {
    global dc_samples dc_seed
    set result {}
    set index 0
    foreach vin $inputs {
        incr index
        set run [readout_run $image $dir dc$index [list +params=$params +freq=$freq \
            +bal=$bal +vin=$vin +samples=$dc_samples \
            +noise_seed=[expr {$dc_seed + $index - 1}]]]
        set errors [lmap duty [dict get $run duties] exact [dict get $run exact] {
            expr {$duty - $exact}
        }]
        set error_v [expr {[::asdm::readout::band_rms $errors [dict get $run rate] 30] / $slope}]
        lappend result [dict create vin $vin error_uv [expr {1e6 * $error_v}] \
            compared [dict get $run compared] differ [dict get $run differ] \
            first_difference [dict get $run first_difference]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Fit, trim and the read-out's model
# ----------------------------------------------------------------------------

proc prepare {folder bench_name} {
    global env root
    set vdd $env(SIGNOFF_VDD)
    set corner $env(SIGNOFF_CORNER)
    set fit [fit_corner $folder [list \
        "asdm_$corner.par  model parameters at $corner" \
        "Generated by benches/$bench_name from block runs at $vdd V and\
            $env(SIGNOFF_TEMP) C, for this run alone."]]
    set params [dict get $fit params]

    # production trim on the model, as the model bench makes it
    set image [::asdm::model::build [file join $folder build]]
    set codes [::asdm::trim::search \
        [::asdm::model::measurement $image [file join $folder trim] $params]]

    set readout [::asdm::model::build [file join $folder readout_build] verilator \
        [readout_bench]]
    return [dict create fit $fit params $params model $image readout $readout \
        freq [dict get $codes freq] bal [dict get $codes bal] \
        parameters [::asdm::model::parameters $params]]
}

# Lock points of the trimmed codes over the model's input range.
proc locks {setup} {
    global clock_hz
    set parameters [dict get $setup parameters]
    set range [dict get $parameters v_range]
    set period [expr {1e-15 * round(0.5e15 / $clock_hz) * 2}]
    ::asdm::readout::lock_points $parameters [dict get $setup freq] [dict get $setup bal] \
        $period [expr {-$range}] $range
}

# Sigma of the seeded noise current over the charge half period at zero
# input, the half period, and the rms jitter that it gives the half period.
proc noise_sigma {setup} {
    set parameters [dict get $setup parameters]
    set times [::asdm::model::half_periods $parameters [dict get $setup freq] \
        [dict get $setup bal] 0.0]
    set half [dict get $times t_low]
    set sigma [expr {sqrt([dict get $parameters noise_density] / (2.0 * $half))}]
    return [list $sigma $half [expr {$half * $sigma / [dict get $times i_charge]}]]
}

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# The lock points that CI runs: the two nearest zero input, which have the
# fewest clocks a period and the flattest period, so the widest lock, and
# the ones nearest -10 mV and +10 mV, where the period moves fastest.
proc chosen_locks {points} {
    set by_distance [lsort -real -index 0 [lmap point $points {
        list [expr {abs([lindex $point 0])}] $point
    }]]
    set chosen [list [lindex $by_distance 0 1] [lindex $by_distance 1 1]]
    foreach target {-0.01 0.01} {
        set best {}
        foreach point $points {
            if {$best eq "" || abs([lindex $point 0] - $target)
                    < abs([lindex $best 0] - $target)} {
                set best $point
            }
        }
        lappend chosen $best
    }
    return [lsort -unique -real -index 0 $chosen]
}

# The input halfway across the widest gap between lock points, which lies
# next to the period's minimum.
proc widest_gap {points} {
    set sorted [lsort -real -index 0 $points]
    set widest -1
    foreach point [lrange $sorted 0 end-1] next [lrange $sorted 1 end] {
        set gap [expr {[lindex $next 0] - [lindex $point 0]}]
        if {$gap > $widest} {
            set widest $gap
            set middle [expr {0.5 * ([lindex $next 0] + [lindex $point 0])}]
        }
    }
    return $middle
}

proc main {} {
    global env rerun_count tone_samples dc_samples clock_hz
    ::asdm::spice::require_env readout {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR
        SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER}
    set folder $env(SIGNOFF_DIR)
    set rerun_count 0

    set setup [prepare $folder readout.tcl]
    set freq [dict get $setup freq]
    set bal [dict get $setup bal]
    set params [dict get $setup params]
    set blocks [dict get $setup fit blocks]

    # tone, seeded noise off because the .noise estimate stands for it
    set tone [tone_run [dict get $setup readout] [file join $folder tone] $params $freq $bal \
        [expr {1e-6 * [dict get $blocks noise_uvrms]}]]
    set slope [dict get $tone gain_per_v]

    # DC inputs on the lock points and one between two of them
    set points [locks $setup]
    if {[llength $points] < 2} {
        error "readout: [llength $points] lock points over the input range"
    }
    set chosen [chosen_locks $points]
    set between [widest_gap $points]
    set inputs [concat [lmap point $chosen {lindex $point 0}] [list $between]]
    set dc [dc_runs [dict get $setup readout] [file join $folder dc] $params $freq $bal \
        $inputs $slope]

    # figures
    lassign [noise_sigma $setup] sigma half jitter
    set figures [dict create \
        sndr_db            [dict get $tone sndr_db] \
        sndr_bare_db       [dict get $tone sndr_bare_db] \
        sndr_model_db      [dict get $tone sndr_model_db] \
        dc_error_uv        0.0 \
        dc_error_off_uv    [dict get [lindex $dc end] error_uv] \
        slope_per_v        $slope \
        freq_code          $freq \
        bal_code           $bal \
        clock_mhz          [expr {1e-6 * $clock_hz}] \
        lock_points        [llength $points] \
        noise_estimate_uvrms [dict get $blocks noise_uvrms] \
        noise_density_e25  [expr {1e25 * [dict get $setup parameters noise_density]}] \
        noise_sigma_pa     [expr {1e12 * $sigma}] \
        noise_half_us      [expr {1e6 * $half}] \
        noise_jitter_ns    [expr {1e9 * $jitter}]]
    set worst 0.0
    set compared [dict get $tone compared]
    set differ [dict get $tone differ]
    set difference [dict get $tone first_difference]
    set index 0
    foreach run $dc point [concat $chosen [list [list $between {}]]] {
        incr index
        incr compared [dict get $run compared]
        incr differ [dict get $run differ]
        if {$difference eq ""} {
            set difference [dict get $run first_difference]
        }
        if {$index > [llength $chosen]} {
            break
        }
        set worst [expr {max($worst, [dict get $run error_uv])}]
        dict set figures lock${index}_mv [expr {1e3 * [lindex $point 0]}]
        dict set figures lock${index}_clocks [lindex $point 1]
        dict set figures lock${index}_error_uv [dict get $run error_uv]
    }
    dict set figures dc_error_uv $worst
    dict set figures off_lock_mv [expr {1e3 * $between}]
    dict set figures samples_compared $compared
    dict set figures sample_mismatches $differ
    dict set figures model_reruns $rerun_count
    if {$differ > 0} {
        puts stderr "readout: $differ of $compared samples differ from the\
            read-out's filter on the same sampled y, first at $difference"
    }
    return $figures
}

proc print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "--clock"} {
        if {[catch {set_clock [lindex $argv 1]} message]} {
            puts stderr $message
            exit 2
        }
    } elseif {[llength $argv] > 0} {
        puts stderr "readout: usage: readout.tcl ?--clock HZ?"
        exit 2
    }
    if {[catch {main} figures]} {
        puts stderr "readout: $figures"
        exit 1
    }
    puts stderr "readout: sndr_db adds the in-band noise from .noise as power,\
        as the model bench does, with the model's seeded noise off;\
        dc_error_uv has the seeded noise on and compares each sample with the\
        exact duty of the same edges"
    print_figures $figures
}
