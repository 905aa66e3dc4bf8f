.. ===========================================================================
.. design_review.rst  review findings and what covers them
.. ===========================================================================

==============================
Design review of the ASDM plan
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
the first cut and the revised plan were reviewed again (R9 to R17), and
the plan for the drawn OTA, bias block and macro once more (R18 to R25),
and the plan for the read-out with the drawn macro last (R26 to R34).
Each finding below is listed with its failing case, its severity, the fix
taken into the plan, and the test or run that covers it. A finding whose
cover is not built yet says so and stays open in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 26 9 26 34

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Additive delay terms in the half periods give an HD3 of -50.6 dBc at
       ``ss_cold`` and a model duty 0.0094 off the circuit's.
     - serious
     - The model and every formula use the charge form, in which
       ``D = (Iup + i)/(Iup + Idown)`` holds for any delay.
     - ``tests/model.test`` cases ``model-delay-1`` and ``model-delay-2``
       (a loop delay of 20% of the period keeps the duty within 0.001 of
       the charge form at -10, 0 and +10 mV), and the rows
       ``model_agreement`` and ``sndr`` of the ``model`` bench at every
       corner (design notes 7).
   * - R2
     - FREQ trimmed on the plain frequency with a 4.3 mV offset ends 3.7%
       high once BAL removes the offset.
     - serious
     - The FREQ search judges ``(1/T_low + 1/T_high)/4``, which no offset
       moves, and runs before BAL.
     - ``tests/trim.test`` case ``trim-search-1`` (6 mV offset trims within
       one FREQ step, BAL code 4), and the rows ``freq_trimmed_mismatch``
       and ``freq_held_mismatch`` of the ``trim`` bench.
   * - R3
     - The untrimmed offset sigma was 1.9 to 2.2 mV, not under 1.5 mV.
     - moderate
     - Larger NMOS load, mirror and tail devices, and a held-offset budget
       with leakage and the BAL temperature term.
     - Rows ``offset_sigma_untrimmed``, ``offset_trimmed_mismatch`` and
       ``offset_held_mismatch`` of the ``trim`` bench.
   * - R4
     - The first inverter at 5 nA gives 6 to 11% of the period as loop
       delay, which exhausts the FREQ range at ``ss``.
     - serious
     - 10 nA first stage, regeneration through ``C3``, FREQ range 0.85 to
       1.225.
     - The ``osc`` testbench prints ``tau``, the loop delay and the first
       stage's current at its trip point on the extracted core (stretch row
       ``osc_trip_current``), and ``make blocks`` its average on the
       schematic (stretch row ``osc_first_stage``). The delay rules were
       dropped by R14. Rows ``freq_trimmed`` and ``freq_held``.
   * - R5
     - Decks with ``.tran 10n`` cost about 72 s a run and 118 min for the
       trim bench alone.
     - moderate
     - Decks start on the limit cycle with a 0.1 us step.
     - The CPU of each testbench and of the whole sign-off, given in the
       README.
   * - R6
     - A supply step of ``vdd`` +-50 mV takes ``ss_cold`` to 0.50 V, and the
       PSR figures had no slope of their own.
     - moderate
     - The step runs from 0.55 V to 0.65 V and back at every corner, and
       each PSR deck measures its slope in the same run.
     - Rows ``psr_step``, ``psr_ripple`` and ``psr_ripple_10mhz``.
   * - R7
     - With one current for both directions, the model's BAL pins do
       nothing and the trim ends at an end code.
     - moderate
     - ``Iup`` and ``Idown`` are functions of both codes, fitted from the
       bias block.
     - ``tests/model.test`` cases on the production trim driving the model
       with a planted offset of +3 mV and -3 mV (inner BAL codes 22 and 9,
       frequency within one FREQ step of 49.3 kHz), and the row
       ``model_agreement``, which compares the model with the transistors
       at FREQ 6, BAL 16 and at FREQ 13, BAL 6.
   * - R8
     - The switching, source and SNDR budget lines were wrong.
     - minor
     - Lines corrected, total 91 nW.
     - Row ``power``, and the noise estimate that the ``model`` bench prints
       beside ``sndr_db`` (``noise_estimate_uvrms``).
   * - R9
     - With the 0.6 V, 27 C trim held, 40.97 kHz at ``ss``, 0 C, 0.55 V and
       67.78 kHz at ``ff``, 70 C, 0.55 V.
     - serious
     - First inverter sized for ``Ic/2`` at its trip point at ``ss_cold``
       (design notes 2.3). Bias mirrors at 4 ``Ut`` or with their drains
       held (design notes 3.8 onwards). The down diode's drain is held at
       ``vdd/2``, 31 mV and 44 mV from the trip point at ``ss_cold`` and
       ``ff_hot``, which leaves a copy error under 1% (design notes 3.21,
       open in ``signoff/pending``).
     - The ``osc`` testbench prints ``Ic``, ``Iup/Idown``, the trip point,
       the first stage's current there, the window of ``p`` and the loop
       delay at every corner and extreme (stretch rows ``osc_trip_current``,
       ``osc_p_margin`` in the sign-off, ``osc_first_stage`` and
       ``osc_p_margin_extremes`` by ``make blocks``). The ``bias`` testbench
       prints ``Ic/iref``, the drift of ``Ic/Im`` (stretch row
       ``bias_ic_drift``) and each diode's voltage and drain offset. Row
       ``freq_held`` on the extracted core.
   * - R10
     - ``ss`` trimmed on the top FREQ code, ``ff`` on code 0 or 1.
     - serious
     - The master current is ``(27 + FREQ)/32`` of its reference.
     - The ``trim`` testbench prints ``freq_code``, held by the stretch
       rows ``trim_freq_code`` and ``trim_freq_code_mismatch`` to codes 2
       to 13.
   * - R11
     - Start-up took 196.2 us at ``ss_cold`` against 200 us.
     - moderate
     - A start-up pulse kicks the bias lines and is off in normal operation
       (design notes 3).
     - Row ``startup``, with the ``startup`` deck unchanged.
   * - R12
     - The OTA's in-band noise was 12.8 to 14.2 uVrms against 8 uVrms.
     - moderate
     - Tails, inputs and output mirror grown in area at the same W/L, since
       flicker noise dominates and a low ``gm/Id`` left no headroom at
       0.55 V (design notes 1.3).
     - Stretch rows ``ota_noise`` and ``ota_gm`` at every corner, and the
       in-band noise of the OTA, the sources and the bias that the
       ``model`` bench adds to the SNDR. The planted fault
       ``ota_mirror_area`` (the output mirror drawn with a hundredth of its
       area) must fail ``sndr`` at every corner.
   * - R13
     - The whole ``signoff run`` took 175 to 239 CPU minutes.
     - serious
     - Records of one cycle, one ngspice session a trim point, shorter
       ripple records, ``bypass=1``, and the BAL and FREQ sweeps once a
       corner (design notes 4.5 to 4.7).
     - The CPU of the whole run and of each testbench, measured with
       ``/usr/bin/time`` and given in the README.
   * - R14
     - The delay rules for the first stage could not be met.
     - serious
     - The rules were dropped, ``Ic/2`` at the trip point is the sizing
       rule and the stage's average current is budgeted at 50 nA.
     - Stretch rows ``osc_trip_current`` and ``osc_first_stage``, rows
       ``freq_held`` and ``power``.
   * - R15
     - A half FREQ step at code 0 is 1.47%, so 50 kHz held reached
       57.58 kHz.
     - moderate
     - The trim aims at 49.3 kHz.
     - Rows ``freq_trimmed`` and ``freq_held`` and the stretch rows on the
       chosen code.
   * - R16
     - Records of two cycles made 55 trim points cost 77 to 96 CPU
       minutes.
     - moderate
     - Records of one cycle after the first edge.
     - ``make records`` against records of four cycles at ``tt``,
       ``ss_cold`` and ``ff_hot``, with the session primed as a trim point
       is (design notes 4.5 and 4.8), open in ``signoff/pending`` at
       0.104% against 0.1%.
   * - R17
     - A duty-error row on the drawn core cannot see the capacitor array.
     - moderate
     - The row on the core is ``hysteresis_step``, the step of ``p`` over
       ``vdd``. ``C1`` and ``C2`` are 13 units each, so that the step is
       ``vdd/8`` with the gate and wiring capacitance at ``p`` counted
       (design notes 5).
     - Row ``hysteresis_step`` in ``signoff/asdm_osc.toml`` on the
       extracted core at every corner.
   * - R18
     - 102 of the 178 MOS devices lie beyond the range that the ``sg13_lv``
       model cards state (L 0.13 to 10 um, W 0.15 to 10 um), and the OTA's
       output mirror was two single 30 um wide gates. The kit
       characterises neither flicker noise nor mismatch beyond 10 um, and
       no document said which figures rest on the extrapolation.
     - moderate
     - Widths above 10 um are fingers of at most 10 um (the output mirror
       is three 10u/30u fingers), and long gates stay single gates. The
       design notes list every device beyond the range with its operating
       point and reason, and the datasheet names the figures that rest on
       the extrapolation.
     - The device table of design notes 8, from an ``.op`` at ``tt`` on
       the schematic. ``signoff sim signoff/asdm.toml ota --corner tt`` on
       the fingered mirror gives 599.7 nS and 7.11 uVrms against 599 nS
       and 7.10 uVrms before. The drawn blocks' LVS.
   * - R19
     - Once the core was drawn, the locked ``about`` strings still called
       ``function_tt``, ``function`` and ``startup`` schematic rows.
     - minor
     - The lock says "whole modulator" and "supply ramp", with no limit
       changed, and the copy in ``signoff/`` follows it.
     - ``signoff lock`` in CI, which compares the copy with the lock.
   * - R20
     - The plain decks started every record with ``p`` at 0.27 V and read
       the cycle after the first edge. At ``ff_hot`` and +10 mV that cycle
       read 0.6926 against 0.6943 in the four cycles after it, and the
       10 MHz ripple deck compared the ripple with the first cycle there.
     - minor
     - ``modulate`` and ``slope`` place ``p_start`` from a first record at
       zero input, as the sessions do, and the 10 MHz ripple starts at
       100 us, after the third cycle. ``power`` and the other supply decks
       read settled cycles and are unchanged (design notes 4.9).
     - Bench ``plain_records`` of ``make records`` at ``tt``, ``ss_cold``
       and ``ff_hot``: the first cycle lies within 0.00045 in duty and
       0.12% in frequency of the four after it, against 0.0018 and 0.49%
       before (design notes 4.9).
   * - R21
     - Magic extracts every drawn finger and dummy as a device of its own.
       The bias block's 122 instances are 327 fingers, and one trim point
       at ``tt`` took 96.0 s of CPU with them against 38.6 s with the
       schematic's instances.
     - serious
     - ``tcl/fold.tcl`` folds Magic's extraction back into the
       schematic's instances, drops shorted dummies and keeps every
       capacitor, and ``make extracted`` writes ``build/folded/CELL.spice``
       for each drawn cell, which the configurations take through the
       sign-off's ``extracted`` key.
     - ``tests/fold.test``. On the core, 96 extracted devices fold to 58,
       the sign-off's LVS matches the folded netlist (58 devices, 6 ports)
       with all 427.3 fF of wiring kept, and the ``osc`` bench at ``tt``
       gives a step ratio of 0.1232 on either netlist.
   * - R22
     - The amplifier that holds ``xdown`` at ``vdd/2`` through
       ``bias_down`` had rung with a period of about 60 us, drawing adds
       capacitance at ``amp_mirror`` and ``bias_down``, and the drafted
       block rows (``Gm`` from a DC sweep, ``Ic/Im`` from an operating
       point) cannot see a drawing.
     - serious
     - The bias block's rows are the overshoot and settling of ``Idown``
       after a BAL step on its extraction, and the OTA's row is the -3 dB
       frequency of its ``Gm`` from ``.ac``. The first drawn bias block
       overshot 32% to 37%, so the amplifier's input pair was split into
       straight and crossed halves and ``CDC`` set to 16u x 16u (design
       notes 3.22).
     - ``signoff run signoff/asdm_bias.toml``: 14.4%, 11.8% and 9.0%
       overshoot, 40.0, 36.1 and 55.5 us settling at ``tt``, ``ss_cold``
       and ``ff_hot``. ``signoff run signoff/asdm_ota.toml``: 7.12, 7.69
       and 6.52 kHz (design notes 9.3).
   * - R23
     - ``spice/asdm.spice`` held four ideal wire capacitors, which the
       sign-off's LVS refuses, and the flat extraction's net totals already
       hold the blocks' own parts.
     - serious
     - The top cell holds only the three instances. The macro's LVS
       schematic ``build/macro/asdm.spice`` joins it with the leaf
       netlists, and the top's wiring, the flat extraction less each
       block's own, is put beside the instances of the simulated top cell
       only (``make wiring``, ``tcl/wiring.tcl``).
     - The macro's LVS in ``signoff run signoff/asdm_macro.toml``,
       ``tests/wiring.test``, and the wiring values of design notes 11.2.
   * - R24
     - ``ota_tail_width`` and ``ota_mirror_area`` patched only the OTA's
       schematic, so with the OTA drawn they would have tested nothing.
     - serious
     - Each patch writes the same slip into ``xschem/asdm_ota.sch`` and
       ``layout/asdm_ota.tcl``, and its build rebuilds the netlists and the
       OTA's folded extraction, so LVS still matches and only the aimed row
       can catch it.
     - The faults of ``signoff run signoff/asdm.toml``: ``duty_slope`` and
       ``sndr`` fail at every corner with the OTA drawn (design notes 9.5).
   * - R25
     - No row saw coupling in the drawn top, the core's ports leave on
       Metal4 columns at a 1.2 um pitch beside ``y``, and a LEF that shows
       the inner metal would let the patch's router run logic over ``p`` and
       the bias lines.
     - serious
     - ``p`` and the bias lines get their own columns and channels with no
       ``y``, ``kick`` or trim line beside them, the macro's row is the
       input-referred offset at FREQ 6, BAL 15 on its flat extraction, the
       top's capacitances, coupling included, enter the macro's benches,
       and the LEF hides the inner drawing under obstructions.
     - ``offset_fixed_codes`` in ``signoff run signoff/asdm_macro.toml``:
       -0.221, 0.221 and -0.249 mV against 1 mV. No pair of ``y`` with
       ``p`` or a bias line reaches 0.01 fF (design notes 11.2).
   * - R26
     - A flip-flop on the 4.096 MHz clock costs about 126 nW of clock
       energy whatever its data does, and with the platform's clock gates
       on its dont-use list the window-rate registers would become enable
       flip-flops on the full clock, about 31 uW.
     - serious
     - Only the synchroniser, the window counter and the previous level of
       ``y`` run on ``clk`` (seven flip-flops). Every other register runs
       on a clock gated by an instantiated ``sg13g2_lgcp_1``, whose
       dont-use the flow lifts for these instances. The ones count is kept
       on a clock gated by the edges of ``y``. The budget is 2.5 uW at
       4.096 MHz.
     - ``power_uw`` of the ``readout_flow`` bench and the stretch row
       ``readout_power``, and ``make readout-power`` at each clock (design
       notes 15).
   * - R27
     - A transistor run of the whole chain at ``R`` = 16384 needs 12 ms to
       its first settled sample, about 90 CPU minutes for three corners.
     - serious
     - ``R`` and ``W`` are parameters. The logic testbench runs at
       ``R`` = 1024, 256 and 128, with one short run at the default, and
       the ``readout`` bench drives the RTL from the model in Verilator.
       The scan of lock points over the input range is ``make
       readout-scan``, outside CI. The chain's transistor run belongs to the
       level shifter's work and is not built.
     - The CPU of each read-out bench in the README's table, within the
       10 minutes budgeted.
   * - R28
     - With the filter's registers reset, a stream at a duty of 0.5 reads
       far off for the first two decimated outputs, and a reset test that
       asks only for known outputs passes.
     - moderate
     - ``sample_valid`` stays low until the third decimated output after
       reset.
     - ``readout_failures`` of ``readout_logic``: no X or Z at an output from
       the first clock after each of ten resets, from an unknown start, and
       the first valid sample within one LSB of the reference.
   * - R29
     - Above about 24 mV ``y`` stays high, and a plain shift of the full
       filter wraps to -32768, the code of ``y`` stuck low.
     - moderate
     - The output saturates at +32767 and -32768.
     - ``readout_failures``: ``y`` held high and held low for four output
       periods, at ``R`` = 1024 and 128.
   * - R30
     - A chain bench on the committed model parameters would keep
       reporting about 55 dB with ``ota_mirror_area`` planted.
     - moderate
     - The ``readout`` bench makes its own block runs and fit at the run's
       corner through the procedures it shares with the ``model`` bench,
       and never reads ``model/asdm_*.par``. The model's new noise
       parameter changed the fit, the files, the loaders and their tests
       together.
     - ``readout_sndr`` at every corner, and ``tests/model.test``.
   * - R31
     - The duty does not depend on FREQ, so once ``y`` feeds only the
       read-out the production trim has no period to count.
     - moderate
     - ``period[15:0]`` gives the clocks over 64 rising edges of the
       synchronised ``y``, and the datasheet gives the offset-free
       frequency ``1/(4*T*D*(1-D))`` from it and the sample.
     - ``readout_failures``: ``period`` against the testbench's own count
       in every cycle, over groups of 2 to 140001 clocks. The trim through
       the read-out waits for the chain's run.
   * - R32
     - The level shifter's delay difference adds an in-band second
       harmonic, about 2.8 uV rms for 20 ns at ``ff_hot``.
     - minor
     - The chain's tone run will carry the shifter's measured difference.
     - Not built: the level shifter follows the read-out, and the item
       stays in ``signoff/pending``.
   * - R33
     - The lock-point example took FREQ 6 and BAL 16 at ``ff_hot``, codes
       that no trim picks there.
     - minor
     - The ``readout`` bench trims the model at the run's corner and takes
       its lock points from the codes it trimmed to, and prints both.
     - ``dc_error_uv`` of ``readout`` at every corner, and ``make
       readout-scan`` (design notes 13.3 and 13.4).
   * - R34
     - The drawn macro measured 333.5 um by 557.5 um (0.186 mm2) for
       0.1235 mm2 of blocks, with no device west of the core.
     - moderate
     - The bias block is turned a quarter clockwise in the south-west,
       the core stands east of it under the OTA, and ``p`` and the bias
       lines keep their own columns. The macro measures 350.1 um by
       445.1 um, and ``make wiring`` remeasured the top's capacitance.
     - ``macro_area`` (at most 160000 um2) and ``offset_fixed_codes`` in
       ``signoff run signoff/asdm_macro.toml``, and every configuration
       rerun on the new wiring.
   * - R35
     - Six statements of the datasheet held under fewer conditions than
       they gave, among them ``startup`` with ``iref`` already flowing as
       the supply ramps.
     - minor
     - Each statement names its condition.
     - Datasheet sections 3, 4.1, 4.3, 8, 11.4 and 12.
