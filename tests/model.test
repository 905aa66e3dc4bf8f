# ============================================================================
# model.test  SystemVerilog model against its charge equations
# ============================================================================

source [file join [file dirname [info script]] .. tcl model.tcl]
source [file join [file dirname [info script]] .. tcl trim.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [file join [::tcltest::temporaryDirectory] model-[pid]]

# A failed Icarus build fails every test that runs the model.
set icarus_failed [catch {::asdm::model::build [file join $scratch icarus]} icarus_image]

proc icarus {} {
    if {$::icarus_failed} {
        error $::icarus_image
    }
    return $::icarus_image
}

# Verilator takes most of the file's CPU, so it is built once, when first
# asked for.
proc verilator {} {
    if {![info exists ::verilator_image]} {
        set ::verilator_image [::asdm::model::build [file join $::scratch verilator] verilator]
    }
    return $::verilator_image
}

proc case_file {name} {
    file join $::cases $name
}

proc point {par freq bal vin {periods 20}} {
    ::asdm::model::dc_point [icarus] [file join $::scratch runs] [case_file $par] \
        $freq $bal $vin $periods
}

# The charge form at the file's fitted supply and reference current.
proc expected {par freq bal vin} {
    dict with par {
        set m     [expr {($freq_offset + $freq) / ($freq_offset + 6.0)}]
        set m_ota [expr {($ota_freq_offset + $freq) / ($ota_freq_offset + 6.0)}]
        set up    [expr {$m * ($up_center + $up_step * ($bal - 16))}]
        set down  [expr {$m * ($down_center + $down_step * ($bal - 16))}]
        set v     [expr {max(-$v_range, min($v_range, $vin))}]
        set i     [expr {$m_ota * ($ota_i0 + $ota_g1 * $v + $ota_g2 * $v**2 + $ota_g3 * $v**3)}]
        set s     [expr {$m_ota * $ota_shift}]
        set q     [expr {$c3 * $vdd_fit + ($up + $i + $s) * $tau_up \
            + ($down - $i + $s) * $tau_down}]
    }
    set t_low  [expr {$q / ($up + $i + $s)}]
    set t_high [expr {$q / ($down - $i + $s)}]
    dict create t_low $t_low t_high $t_high period [expr {$t_low + $t_high}] \
        duty [expr {($up + $i + $s) / ($up + $down + 2 * $s)}] \
        i_charge [expr {$up + $i + $s}] i_discharge [expr {$down - $i + $s}]
}

# ----------------------------------------------------------------------------
# Loop delay
# ----------------------------------------------------------------------------

# tau_up and tau_down are each 10% of the period at zero input.  The duty
# must stay (Iup + i)/(Iup + Idown), and the period must grow by the ratio
# of the charges per half period.  The additive delay form would give 0.64
# at +10 mV instead of 0.72.
test model-delay-1 {a long delay moves the period and leaves the duty} -body {
    set delayed [::asdm::model::parameters [case_file model_delay.par]]
    set plain [::asdm::model::parameters [case_file model_no_delay.par]]
    set result {}
    foreach vin {-0.010 0.0 0.010} {
        set with [point model_delay.par 6 16 $vin]
        set without [point model_no_delay.par 6 16 $vin]
        set expect [expected $delayed 6 16 $vin]
        set stretch [expr {[dict get $without freq] / [dict get $with freq]}]
        set expect_stretch [expr {[dict get $expect period]
            / [dict get [expected $plain 6 16 $vin] period]}]
        lappend result \
            [expr {abs([dict get $with duty] - [dict get $expect duty]) < 0.001}] \
            [expr {abs($stretch / $expect_stretch - 1.0) < 1e-4}]
        if {$vin == 0.0} {
            set delay [expr {([dict get $delayed tau_up] + [dict get $delayed tau_down])
                * [dict get $with freq]}]
            lappend result [format %.3f $delay]
        }
    }
    set result
} -result {1 1 1 1 0.200 1 1}

test model-delay-2 {duty at full scale with the long delay} -body {
    set with [point model_delay.par 6 16 0.010]
    set without [point model_no_delay.par 6 16 0.010]
    format "%.4f %.4f" [dict get $with duty] [dict get $without duty]
} -result {0.7190 0.7190}

# ----------------------------------------------------------------------------
# Code functions
# ----------------------------------------------------------------------------

# Worked by hand from model_tt.par.  FREQ 13: m = 40/33, Iup = 18.473 nA,
# Idown = 10.861 nA, i = 3.4394 nA at +5 mV, Q = 131.67 fC, T_low = 6.0089 us,
# T_high = 17.742 us.  FREQ 1: m = 28/33, Iup = 7.4327 nA, Idown = 13.101 nA,
# i = -2.5773 nA at -5 mV, Q = 127.27 fC, T_low = 26.211 us, T_high = 8.1176 us.
test model-codes-1 {FREQ 13, BAL 4, +5 mV} -body {
    set result [point model_tt.par 13 4 0.005]
    format "%.5f %.3f" [dict get $result duty] [expr {1e-3 * [dict get $result freq]}]
} -result {0.74700 42.104}

test model-codes-2 {FREQ 1, BAL 28, -5 mV} -body {
    set result [point model_tt.par 1 28 -0.005]
    format "%.5f %.3f" [dict get $result duty] [expr {1e-3 * [dict get $result freq]}]
} -result {0.23647 29.130}

# Worked by hand from model_phase.par, whose OTA scales as (33 + FREQ) and
# adds 0.15 nA to either phase.  FREQ 13: m_ota = 46/39, i = 3.3468 nA at
# +5 mV, shift 0.1769 nA, Q = 131.84 fC, T_low = 5.9939 us, T_high = 17.143 us.
# FREQ 1: m_ota = 34/39, i = -2.6481 nA at -5 mV, shift 0.1308 nA,
# Q = 127.40 fC, T_low = 25.918 us, T_high = 8.0228 us.
test model-phase-1 {FREQ 13, BAL 4, +5 mV with the phase shift} -body {
    set result [point model_phase.par 13 4 0.005]
    format "%.5f %.3f" [dict get $result duty] [expr {1e-3 * [dict get $result freq]}]
} -result {0.74094 43.221}

test model-phase-2 {FREQ 1, BAL 28, -5 mV with the phase shift} -body {
    set result [point model_phase.par 1 28 -0.005]
    format "%.5f %.3f" [dict get $result duty] [expr {1e-3 * [dict get $result freq]}]
} -result {0.23638 29.463}

test model-phase-3a {the Tcl charge form gives the same half periods} -body {
    set params [::asdm::model::parameters [case_file model_phase.par]]
    set result {}
    foreach {freq bal vin} {13 4 0.005 1 28 -0.005} {
        set times [::asdm::model::half_periods $params $freq $bal $vin]
        lappend result [format "%.5g %.5g" [expr {1e6 * [dict get $times t_low]}] \
            [expr {1e6 * [dict get $times t_high]}]]
    }
    set result
} -result {{5.9939 17.143} {25.918 8.0228}}

# At zero input the shift pulls the duty toward one half: (12 - 0.1 + 0.15)
# over (24.2 + 0.3).  A shift of the wrong sign gives 0.48776.
test model-phase-3 {the shift at zero input} -body {
    format %.5f [dict get [point model_phase.par 6 16 0.0] duty]
} -result 0.49184

# The input is held at v_range (15 mV), so 40 mV gives the 15 mV duty.
test model-codes-3 {input beyond v_range is held} -body {
    set held [point model_tt.par 6 16 0.040]
    set edge [point model_tt.par 6 16 0.015]
    set expect [expected [::asdm::model::parameters [case_file model_tt.par]] 6 16 0.015]
    list [expr {abs([dict get $held duty] - [dict get $edge duty]) < 1e-9}] \
        [format %.5f [dict get $expect duty]] [format %.5f [dict get $held duty]]
} -result {1 0.79390 0.79390}

# ----------------------------------------------------------------------------
# Production trim on the model
# ----------------------------------------------------------------------------

# The planted offset needs Idown - Iup = 2*ota_i0, which is 5.9 BAL steps
# of 0.54 nA above code 16 and 7.4 steps below it.  FREQ 8 gives 49.42 kHz
# offset-free, the nearest code to 49.3 kHz.
proc trim_model {par} {
    set dir [file join $::scratch trim]
    set codes [::asdm::trim::search [::asdm::model::measurement [icarus] $dir [case_file $par]]]
    set freq [dict get $codes freq]
    set bal [dict get $codes bal]
    set khz [::asdm::trim::balanced_khz [point $par $freq $bal 0.0 4]]
    set next [::asdm::trim::balanced_khz [point $par [expr {$freq + 1}] $bal 0.0 4]]
    set step [expr {$next - $khz}]
    list $freq $bal [expr {$bal > 0 && $bal < 31}] \
        [expr {abs($khz - $::asdm::trim::target_khz) <= $step}]
}

test model-trim-1 {planted offset trims to an inner BAL code} -body {
    trim_model model_offset.par
} -result {8 22 1 1}

test model-trim-2 {offset of the other sign trims the other way} -body {
    trim_model model_offset_negative.par
} -result {8 9 1 1}

# ----------------------------------------------------------------------------
# Icarus against Verilator
# ----------------------------------------------------------------------------

test model-simulators-1 {both simulators give the same half periods} -body {
    set dir [file join $scratch simulators]
    set params [case_file model_tt.par]
    set icarus [::asdm::model::dc_point [icarus] $dir $params 6 16 0.007 4]
    set verilator [::asdm::model::dc_point [verilator] $dir $params 6 16 0.007 4]
    set expect [expected [::asdm::model::parameters $params] 6 16 0.007]
    set result {}
    foreach name {t_low t_high} {
        lappend result \
            [expr {abs([dict get $icarus $name] / [dict get $verilator $name] - 1.0) < 1e-9}] \
            [expr {abs([dict get $icarus $name] / [dict get $expect $name] - 1.0) < 1e-9}]
    }
    set result
} -result {1 1 1 1}

# The parameter files that the model testbench fitted at each corner, with
# the phase shift and the OTA's own FREQ law, at FREQ 13, BAL 6 and -10 mV.
test model-simulators-2 {both simulators agree on each corner's fitted file} -body {
    set dir [file join $scratch corners]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set result {}
    foreach corner {tt ss_cold ff_hot} {
        set params [file join $root model asdm_$corner.par]
        set icarus [::asdm::model::dc_point [icarus] $dir $params 13 6 -0.01 4]
        set verilator [::asdm::model::dc_point [verilator] $dir $params 13 6 -0.01 4]
        set expect [expected [::asdm::model::parameters $params] 13 6 -0.01]
        lappend result [expr {abs([dict get $icarus duty] - [dict get $verilator duty]) < 1e-9
            && abs([dict get $icarus duty] / [dict get $expect duty] - 1.0) < 1e-9}]
    }
    set result
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Tone input
# ----------------------------------------------------------------------------

# A 1 kHz tone of 10 mV peak swings the duty of single cycles between
# about 0.25 and 0.74, and +stop ends the run at 2 ms.
test model-tone-1 {a tone drives the duty and +stop ends the run} -body {
    set dir [file join $scratch tone]
    set edges [::asdm::model::read_edges [::asdm::model::run [icarus] $dir [list \
        +params=[case_file model_tt.par] +freq=6 +bal=16 \
        +tone_amplitude=0.01 +tone_frequency=1000 +stop=0.002]]]
    set duties {}
    foreach cycle [::asdm::wave::cycles $edges 0.0 1.0] {
        lassign $cycle rise fall next
        lappend duties [expr {($fall - $rise) / ($next - $rise)}]
    }
    set last [lindex [dict get $edges rise] end]
    list [expr {[tcl::mathfunc::max {*}$duties] > 0.70}] \
        [expr {[tcl::mathfunc::min {*}$duties] < 0.30}] \
        [expr {$last > 0.00195 && $last < 0.002}]
} -result {1 1 1}

# ----------------------------------------------------------------------------
# Seeded noise
# ----------------------------------------------------------------------------

# Charge and discharge half periods of a run at +5 mV, as two lists, from
# the first rising edge of y on.
proc half_periods {image seed {periods 200}} {
    set plusargs [list +params=[case_file model_tt.par] +freq=6 +bal=16 +vin=0.005 \
        +periods=$periods]
    if {$seed ne ""} {
        lappend plusargs +noise_seed=$seed
    }
    set edges [::asdm::model::read_edges \
        [::asdm::model::run $image [file join $::scratch noise] $plusargs]]
    set rises [dict get $edges rise]
    set falls [dict get $edges fall]
    set lows {}
    set highs {}
    foreach rise [lrange $rises 0 end-1] fall $falls next [lrange $rises 1 end] {
        lappend highs [expr {$fall - $rise}]
        lappend lows [expr {$next - $fall}]
    }
    list $lows $highs
}

proc all_near {values expect tolerance} {
    foreach value $values {
        if {abs($value / $expect - 1.0) > $tolerance} {
            return 0
        }
    }
    return 1
}

# model_tt.par carries 4e-25 A^2/Hz, which moves a half period by about 1%.
test model-noise-1 {the noise is off without a seed} -body {
    lassign [half_periods [icarus] ""] lows highs
    set expect [expected [::asdm::model::parameters [case_file model_tt.par]] 6 16 0.005]
    list [llength $lows] [all_near $lows [dict get $expect t_low] 1e-9] \
        [all_near $highs [dict get $expect t_high] 1e-9]
} -result {199 1 1}

test model-noise-2 {a seed repeats and another seed differs} -body {
    set first [half_periods [icarus] 7]
    set again [half_periods [icarus] 7]
    set other [half_periods [icarus] 8]
    set expect [expected [::asdm::model::parameters [case_file model_tt.par]] 6 16 0.005]
    list [expr {$first eq $again}] [expr {$first eq $other}] \
        [all_near [lindex $first 0] [dict get $expect t_low] 1e-6]
} -result {1 0 0}

# Each draw n sets the half period to Q/(I + n), so n/I = T0/T - 1, with
# sigma sqrt(S/(2*T0)) against the noiseless half period T0.  2000 draws a
# phase give the sigma within about 1.6% rms.
test model-noise-3 {the draws have the sigma of the density} -body {
    set params [::asdm::model::parameters [case_file model_tt.par]]
    set expect [expected $params 6 16 0.005]
    set density [dict get $params noise_density]
    lassign [half_periods [icarus] 11 2001] lows highs
    set result {}
    foreach times [list $lows $highs] phase {charge discharge} t_name {t_low t_high} {
        set t0 [dict get $expect $t_name]
        set current [dict get $expect i_$phase]
        set sigma [expr {sqrt($density / (2.0 * $t0)) / $current}]
        set sum 0.0
        set squares 0.0
        foreach t $times {
            set r [expr {$t0 / $t - 1.0}]
            set sum [expr {$sum + $r}]
            set squares [expr {$squares + $r * $r}]
        }
        set count [llength $times]
        set mean [expr {$sum / $count}]
        set deviation [expr {sqrt($squares / $count - $mean * $mean)}]
        lappend result $count [expr {abs($deviation / $sigma - 1.0) < 0.06}] \
            [expr {abs($mean) < 4.0 * $sigma / sqrt($count)}]
    }
    set result
} -result {2000 1 1 2000 1 1}

test model-noise-4 {both simulators give the same seeded half periods} -body {
    lassign [half_periods [icarus] 5 40] icarus_lows icarus_highs
    lassign [half_periods [verilator] 5 40] verilator_lows verilator_highs
    set result {}
    foreach a [concat $icarus_lows $icarus_highs] b [concat $verilator_lows $verilator_highs] {
        if {abs($a / $b - 1.0) > 1e-9} {
            return "differ at $a and $b"
        }
    }
    llength $icarus_lows
} -result 39

test model-noise-5 {a seed that is not a whole number stops the run} -body {
    half_periods [icarus] 1.5 4
} -returnCodes error -match glob -result {*+noise_seed=1.5 is not a whole number*}

# ----------------------------------------------------------------------------
# Faulty inputs
# ----------------------------------------------------------------------------

test model-file-1 {missing parameter file} -body {
    point model_absent.par 6 16 0.0
} -returnCodes error -match glob -result {*cannot open parameter file*model_absent.par*}

test model-file-2 {unknown parameter name} -body {
    point model_unknown.par 6 16 0.0
} -returnCodes error -match glob -result {*line 15: unknown parameter 'gm'*}

test model-file-3 {garbled value} -body {
    point model_garbled.par 6 16 0.0
} -returnCodes error -match glob -result {*'6.0e-0.7' is not a number for ota_g1*}

test model-file-4 {missing parameter} -body {
    point model_missing.par 6 16 0.0
} -returnCodes error -match glob -result {*parameter 'c3' is missing*}

test model-file-5 {charge current below zero} -body {
    point model_negative.par 6 16 0.0
} -returnCodes error -match glob -result {*charge current -8e-09 A is not positive*}

test model-file-6 {the Tcl reader refuses the same files} -body {
    lmap name {model_unknown.par model_garbled.par model_missing.par} {
        catch {::asdm::model::parameters [case_file $name]}
    }
} -result {1 1 1}

test model-build-1 {a compile error fails the build and shows the log} -setup {
    set saved_root $::asdm::model::root
    set broken [file join $scratch broken]
    file mkdir [file join $broken model]
    foreach source $::asdm::model::sources {
        file copy -force [file join $saved_root $source] [file join $broken $source]
    }
    set channel [open [file join $broken model asdm.sv] a]
    puts $channel "module"
    close $channel
    set ::asdm::model::root $broken
} -body {
    ::asdm::model::build [file join $broken build]
} -cleanup {
    set ::asdm::model::root $saved_root
} -returnCodes error -match glob -result {*icarus build failed*syntax error*}

test model-build-2 {an unknown simulator fails} -body {
    ::asdm::model::build [file join $scratch unknown] nosim
} -returnCodes error -result {model: unknown simulator 'nosim' (icarus or verilator)}

test model-plusargs-1 {a run without +freq stops} -body {
    ::asdm::model::run [icarus] [file join $scratch plusargs] \
        [list +params=[case_file model_tt.par] +bal=16 +vin=0 +periods=4]
} -returnCodes error -match glob -result {*+freq=N and +bal=N are needed*}

file delete -force $scratch
