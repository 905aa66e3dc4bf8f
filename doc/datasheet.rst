.. ===========================================================================
.. datasheet.rst  datasheet of the ASDM macro
.. ===========================================================================

==============================================
tayra-pulse asynchronous sigma-delta modulator
==============================================

1. Description
==============

The macro converts a differential biopotential of +-10 mV full scale at a
0.1 V common mode into one duty-cycled line ``y`` near 50 kHz. It is built
in ``sg13_lv`` MOS and ``cap_cmim`` of IHP SG13G2, runs from 0.6 V
(0.55 V to 0.65 V) over 0 C to 70 C and draws 113.5 nW at typical.

A weak-inversion symmetrical OTA (``asdm_ota``) injects ``i = Gm*vin``
into the node ``p`` of a relaxation oscillator (``asdm_osc``), which is
the hysteretic element of the loop. Its capacitor array holds ``C1``
(13 units, ``p`` to ``vdd``), ``C2`` (13 units, ``p`` to ``vss``) and
``C3`` (4 units, ``p`` to the output of the even inverter chain ``inv1``),
each unit a 5.7 um square ``cap_cmim`` of about 50 fF. When ``p`` crosses
the trip point of ``inv1``, the bottom plate of ``C3`` moves by ``vdd`` and
``p`` steps by ``H = C3*vdd/(C1+C2+C3+Cp)``, about ``vdd/8``, with ``Cp``
the gate and wiring capacitance at ``p`` (1.9 to 3.4 units on the extracted
core), so the loop needs no comparator bias. The even chain ``inv2`` drives
``y``, which steers the charge current ``Iup`` into ``p`` while low and the
discharge current ``Idown`` out of ``p`` while high. A current DAC (``asdm_bias``) forms every
current from the reference ``iref`` under the FREQ and BAL codes. The
block diagram is shown below.

::

              +-----------+        p        +------------------------------------+
   inp ------>|           |-------------+-->| inv1 (even) --+--> inv2 (even) --> y
   inn ------>| asdm_ota  |             |   |               |                    |
              +-----------+       C1 to vdd, C2 to vss      C3 bottom plate      |
                    ^             Iup, Idown steered by y <----------------------+
                    | bias_tail        ^ bias_up  ^ bias_down       asdm_osc
              +-----+------------------+----------+------+
   iref ----->| asdm_bias   FREQ[3:0] master, BAL[4:0]   |
              +------------------------------------------+

The read-out ``asdm_readout`` (section 12) turns ``y`` into 16-bit samples
at 250 S/s and a period count in the patch's 1.2 V digital core, behind a
level shifter that is not built yet.

2. Ports
========

The ports of the top cell ``asdm`` are listed below, in the order of the
SPICE subcircuit.

====================== ========= ======================================================
Port                   Direction Function
====================== ========= ======================================================
``vdd``, ``vss``       supply    0.6 V nominal, 0.55 V to 0.65 V
``inp``, ``inn``       input     0.1 V common mode, +-10 mV full scale, ``inp`` up
                                 raises the duty
``iref``               input     10 nA sunk into the macro
``freq3`` to ``freq0`` input     FREQ code, master current ``Im`` is ``(27 + FREQ)/32``
                                 of its reference
``bal4`` to ``bal0``   input     BAL code, offset binary, 16 is no correction
``y``                  output    duty-cycled line, high during discharge
====================== ========= ======================================================

3. Operating conditions
=======================

The macro is specified over the conditions below. The trim codes are static
pins, set once by the production trim (section 8).

========================== ==================== =============================
Condition                  Range                In the testbenches
========================== ==================== =============================
supply ``vdd``             0.55 V to 0.65 V     trimmed at 0.6 V
temperature                0 C to 70 C          trimmed at 27 C
reference current ``iref`` 10 nA, sunk          source from ``vdd`` with 1 GOhm to
                                                ``vdd`` and 1 pF, so the pin receives
                                                10 nA plus (vdd - v(iref))/1 GOhm
input common mode          0.1 V                100 kOhm and 1 pF at each pin
differential input         +-10 mV full scale   DC inputs and a 10 Hz tone
trim pins                  static levels        driven through 1 kOhm
load on ``y``              one ``sg13g2_buf_1`` with 20 fF of wire, the buffer from the kit's drawing
========================== ==================== =============================

Every row is judged at the three corners below, except ``function_tt``
and ``power``, which hold at ``tt`` alone. The rows that name supply
and temperature extremes run at 0.55 V and 0.65 V and at 0 C and 70 C at
each process corner, with the trim made at 0.6 V and 27 C held.

=========== === ======= =========== ==========================
Corner      MOS ``vdd`` Temperature Resistors, capacitors, HBT
=========== === ======= =========== ==========================
``tt``      tt  0.60 V  27 C        typical
``ss_cold`` ss  0.55 V  0 C         ``wcs``
``ff_hot``  ff  0.65 V  70 C        ``bcs``
=========== === ======= =========== ==========================

4. Characteristics
==================

4.1 Rows of the specification
-----------------------------

Each row of the specification is listed below with its limit, its worst
figure, where that figure lies and what it was simulated on. Every drawn
block enters the macro as its capacitance-only extraction, with Magic's
fingers folded back into the schematic's instances (section 13.1). The view
"macro, blocks extracted" is therefore the whole macro with the oscillator
core, the OTA and the bias block all extracted and folded, the drawn top's
wiring capacitance beside them, and the kit's ``sg13g2_buf_1`` from its own
drawing as the load on ``y``. The run column names the configuration, each
run as ``signoff run signoff/NAME.toml`` in the clean-clone ``.ci/run`` of
commit 8bffae0, with the macro drawn in its present outline. ``asdm`` judges every locked row, and the model rows come
from its ``model`` testbench. Mismatch rows hold 10 samples at each of the
four supply and temperature extremes of ``tt``. Every row with a limit is
met, and all five configurations of that run end with ``SIGNOFF PASS``.

=========================== ================== ============== ========================== ======================= ============
Row                         Limit              Worst          Where                      Simulated on            Run
=========================== ================== ============== ========================== ======================= ============
``function_tt``             0.2 to 0.8         0.488          tt                         macro, blocks extracted ``asdm``
``function``                0.2 to 0.8         0.403          ff_hot                     macro, blocks extracted ``asdm``
``startup``                 at most 200 us     69.3 us        ss_cold, ``iref`` from 0 V macro, blocks extracted ``asdm``
``freq_trimmed``            47.5 to 52.5 kHz   48.71 kHz      tt                         macro, blocks extracted ``asdm``
``freq_held``               42.5 to 57.5 kHz   54.31 kHz      ff_hot, 0.55 V, 70 C       macro, blocks extracted ``asdm``
``freq_trimmed_mismatch``   47.5 to 52.5 kHz   48.74 kHz      tt, 0.55 V, 0 C, sample 8  macro, blocks extracted ``asdm``
``freq_held_mismatch``      42.5 to 57.5 kHz   54.65 kHz      tt, 0.55 V, 70 C, sample 5 macro, blocks extracted ``asdm``
``offset_trimmed``          +-1 mV             -0.197 mV      tt                         macro, blocks extracted ``asdm``
``offset_trimmed_mismatch`` +-1 mV             -0.209 mV      tt, 0.55 V, 0 C, sample 2  macro, blocks extracted ``asdm``
``offset_held``             +-3 mV             -0.355 mV      tt, 0.65 V, 70 C           macro, blocks extracted ``asdm``
``offset_held_mismatch``    +-3 mV             -0.540 mV      tt, 0.65 V, 70 C, sample 2 macro, blocks extracted ``asdm``
``offset_sigma_untrimmed``  reported           0.903 mV sigma tt, 10 samples             macro, blocks extracted ``asdm``
``duty_slope``              15 to 30 /V        26.87 /V       ss_cold                    macro, blocks extracted ``asdm``
``psr_step``                +-2 mV             -1.237 mV      ff_hot                     macro, blocks extracted ``asdm``
``psr_ripple``              +-2 mV             0.030 mV       tt                         macro, blocks extracted ``asdm``
``psr_ripple_10mhz``        +-2 mV (stretch)   0.026 mV       ff_hot                     macro, blocks extracted ``asdm``
``power``                   at most 150 nW     113.5 nW       tt                         macro, blocks extracted ``asdm``
``sndr``                    at least 50 dB     57.87 dB       ff_hot                     model                   ``asdm``
``sndr_54``                 54 dB (stretch)    57.87 dB       ff_hot                     model                   ``asdm``
``model_agreement``         at most 0.01       0.0042         ss_cold                    model against macro,    ``asdm``
                                                                                         blocks extracted
``hysteresis_step``         0.11875 to 0.13125 0.1195         ff_hot                     core alone, extracted   ``asdm_osc``
=========================== ================== ============== ========================== ======================= ============

The ranges behind the worst figures are listed below.

=========================== =========================================
Row                         Range over the corners and extremes
=========================== =========================================
``function``                0.403 (ff_hot) to 0.537 (ss_cold)
``startup``                 9.5 us (ff_hot) to 69.3 us (ss_cold), with
                            ``iref`` rising from 0 V with the supply
``freq_trimmed``            48.71 kHz (tt) to 49.11 kHz (ff_hot)
``freq_held``               45.83 kHz (tt, 0.65 V, 0 C) to
                            54.31 kHz (ff_hot, 0.55 V, 70 C)
``freq_trimmed_mismatch``   48.74 kHz to 50.00 kHz
``freq_held_mismatch``      45.82 kHz to 54.65 kHz
``offset_trimmed``          -0.197 mV (tt) to -0.059 mV (ss_cold)
``offset_trimmed_mismatch`` -0.209 mV to 0.129 mV
``offset_held``             -0.355 mV to 0.291 mV
``offset_held_mismatch``    -0.540 mV to 0.388 mV
``duty_slope``              20.17 /V (ff_hot) to 26.87 /V (ss_cold)
``psr_step``                -1.237 mV (ff_hot) to -1.031 mV (ss_cold)
``psr_ripple``              -0.005 mV to 0.030 mV
``psr_ripple_10mhz``        -0.011 mV to 0.026 mV
``sndr``                    57.87 dB (ff_hot) to 58.83 dB (ss_cold)
``model_agreement``         0.0011 (tt) to 0.0042 (ss_cold)
``hysteresis_step``         0.1195 (ff_hot) to 0.1249 (ss_cold)
=========================== =========================================

The ``startup`` row holds with the ``iref`` pin rising from 0 V together
with the supply. With the reference already flowing into ``iref`` when the
supply ramps, or after the supply alone drops out, the start pulse does not
act and the bias settles one mirror stage after another, so the third edge
of ``y`` comes later than 200 us. That case fails the row.

The SNDR is taken from the model's output with an estimate of the in-band
noise added as power. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise of this clocked circuit is an
estimate from ``.noise`` of the OTA, the bias block and the sources
(section 10).

The sign-off's own table of ``asdm`` marks every row "met", the stretch
rows "met (stretch)" and ``offset_sigma_untrimmed`` "measured (stretch)".
The descriptions of the frequency and offset rows of the trim (all but
``offset_sigma_untrimmed``), of ``trim_freq_code`` and
``trim_freq_code_mismatch``, and of ``ota_gm``, ``ota_noise``,
``bias_ic_ratio`` and ``bias_ic_drift`` end in "extracted". The other rows
name neither an extraction nor a schematic, and the column above gives what
each was simulated on. No row of that table says "on the schematic".

4.2 Stretch rows of the project
-------------------------------

The configuration ``signoff/asdm.toml`` adds the stretch rows below, which
hold the budgets of the blocks and gate nothing. Their figures are from the
same ``signoff run signoff/asdm.toml``. The ``osc`` testbench feeds the
extracted core from testbench mirrors built of kit devices, and the OTA and
bias block rows come from operating points, DC sweeps and ``.noise`` of the
folded extractions.

=========================== ======================= ========== ========================= ==============================
Row                         Limit                   Worst      Where                     Simulated on
=========================== ======================= ========== ========================= ==============================
``osc_trip_current``        at least 0.5 at ss_cold 0.584      ss_cold                   core extracted, testbench bias
``osc_p_margin``            at least 0.12 V         0.167 V    ss_cold                   core extracted, testbench bias
``ota_gm``                  370 to 730 nS           653.7 nS   ss_cold                   OTA, extracted
``ota_noise``               at most 8 uVrms         7.73 uVrms ff_hot                    OTA, extracted
``bias_ic_ratio``           2.367 to 2.513          2.416      ss_cold                   bias block, extracted
``bias_ic_drift``           -3% to +2.5%            +0.44%     ff_hot, 0.55 V, 70 C      bias block, extracted
``bias_bal_step``           at least 0.27 nA        0.546 nA   ss_cold                   bias block, extracted
``bias_freq_step``          at least 1.56%          2.91%      ff_hot                    bias block, extracted
``trim_freq_code``          2 to 13                 12         ss_cold                   macro, blocks extracted
``trim_freq_code_mismatch`` 2 to 13                 5          tt, 0.55 V, 0 C, sample 8 macro, blocks extracted
=========================== ======================= ========== ========================= ==============================

Every stretch row is met. ``Ic/Im`` drifts from -0.10% (``ss_cold``,
0.55 V, 0 C) to +0.44% (``ff_hot``, 0.55 V, 70 C) over the extremes.

4.3 Rows of the drawn blocks
----------------------------

Each drawn block and the drawn macro has a configuration of its own, with
one row or two that the drawing can move and limits of the project's own,
not locked. Their figures at the three corners are listed below, from the
same clean-clone run.

======================= ============== ========= ======== ========= =========================== ==============
Row                     Limit          tt        ss_cold  ff_hot    Simulated on                Run
======================= ============== ========= ======== ========= =========================== ==============
``gm_bandwidth``        at least 3 kHz 7.12 kHz  7.69 kHz 6.52 kHz  OTA alone, extracted        ``asdm_ota``
``down_step_overshoot`` at most 20%    14.4%     11.8%    9.0%      bias block alone, extracted ``asdm_bias``
``down_step_settling``  at most 100 us 40.0 us   36.1 us  55.5 us   bias block alone, extracted ``asdm_bias``
``offset_fixed_codes``  +-1 mV         -0.220 mV 0.222 mV -0.250 mV macro, extracted flat       ``asdm_macro``
======================= ============== ========= ======== ========= =========================== ==============

The reasons of the limits are the following.

- ``gm_bandwidth`` is the -3 dB frequency of the OTA's ``Gm`` from ``.ac``
  with the output held at ``vdd/2``. ``Gm`` must stay flat over the 30 Hz
  band, so the limit is 100 times the band. The large gates at ``sum_p``,
  ``sum_n`` and ``mirror`` set it, so the drawing's wiring shows here
  (design notes, section 9.3).
- ``down_step_overshoot`` is the overshoot of ``Idown`` after a BAL step
  from 16 to 24, the largest step of the BAL search, after a start from a
  dead supply. The down loop must keep a damping ratio of at least 0.45,
  about 45 degrees of phase margin, and a second-order loop with that
  damping overshoots 20%.
- ``down_step_settling`` is the time after the same step until
  ``Idown - Iup`` stays within half a BAL step (0.27 nA) of its final
  value. The production trim discards the first five periods after each
  BAL change, 100 us at 50 kHz, before it counts. A FREQ change settles
  more slowly, and 100 us after a step of four codes the duty is still
  more than half a BAL step from its final value, so the tester waits
  longer after a FREQ change.
- ``offset_fixed_codes`` is the input-referred offset of the flat
  extraction of the drawn macro at FREQ 6, BAL 15, from DC inputs of -10, 0
  and +10 mV. A bias line kicked by ``y`` at each edge settles over a phase
  and shifts the offset with the duty, so the row holds the offset within
  the specification's 1 mV at the trim point. The flat extraction carries
  the coupling of the top's wiring.
- ``macro_area`` holds the drawn macro's outline to at most 160000 um2
  (0.16 mm2), which leaves about 30% of the outline to the top's wiring,
  rails and channels around 0.1235 mm2 of blocks. It is 155831 um2 in the
  same run.

4.4 Rows of the read-out
------------------------

The read-out's rows are the project's own and live in
``signoff/asdm.toml``. Their figures from the clean-clone run of 8bffae0 are
listed below. The logic and flow rows come from benches that no corner of
the macro bears on, and the ``readout`` bench drives the RTL from the model
fitted at each corner.

======================== ================= ========================= ============================
Row                      Limit             Figure                    Simulated on
======================== ================= ========================= ============================
``readout_failures``     0                 0                         RTL in Icarus
``readout_sndr``         at least 50 dB    56.75 / 57.24 / 55.67 dB  RTL on the model, Verilator
``readout_sndr_54``      54 dB (stretch)   55.67 dB at ff_hot        RTL on the model, Verilator
``readout_dc_error``     8 uV (stretch)    8.95 / 6.74 / 8.17 uV     RTL on the model, Verilator
``readout_setup_slow``   at least 0 ns     4.284 ns                  routed, slow Liberty
``readout_setup_fast``   at least 0 ns     4.701 ns                  routed, fast Liberty
``readout_hold_slow``    at least 0 ns     0.219 ns                  routed, slow Liberty
``readout_hold_fast``    at least 0 ns     0.062 ns                  routed, fast Liberty
``readout_violations``   0                 0                         routed GDS
``readout_power``        2.5 uW (stretch)  6.74 uW                   routed, typical Liberty
======================== ================= ========================= ============================

The three figures of a row are those of ``tt``, ``ss_cold`` and ``ff_hot``.
Every row with a limit is met. The stretch rows ``readout_dc_error`` and
``readout_power`` are missed and stand in ``signoff/pending`` (section
12).

5. Operation
============

Over one period the kicks of ``C3`` cancel, so the charge that the sources
and the OTA put into ``p`` while ``y`` is low equals what they take out
while ``y`` is high. After each crossing ``p`` keeps ramping for the loop
delay (``tau_up`` or ``tau_down``), and the next phase recovers that
overshoot as well as the step. The resulting relations are listed below.

============================== ===============================================
Quantity                       Expression
============================== ===============================================
charge per half period         ``Q = C3*vdd + (Iup + i)*tau_up + (Idown - i)*tau_down``
charge phase (``y`` low)       ``T_low = Q/(Iup + i)``
discharge phase (``y`` high)   ``T_high = Q/(Idown - i)``
duty cycle                     ``D = (Iup + i)/(Iup + Idown)`` for any delay
offset                         ``vos = (Idown - Iup)/(2*Gm) - Ileak/Gm``
offset-free frequency          ``(1/T_low + 1/T_high)/4 = (Iup + Idown)/(4*Q)``
duty slope                     ``S = Gm/(Iup + Idown)``
============================== ===============================================

The loop delay moves only the frequency. Every current derives from
``Im``, so FREQ moves ``Gm`` and ``Iup + Idown`` together and leaves the
slope unchanged. BAL legs are steered between the charge and discharge
branches, so BAL moves ``Idown - Iup`` and leaves the sum fixed.

The figure below shows ``p``, the bottom plate of ``C3``, ``y`` and the
drains of the two sources at zero input. The up source's PMOS steering
switch holds its drain near 0.34 V in both phases, and the down source's
drain follows ``p`` while it discharges and rests on its dump node at
0.24 V otherwise.

.. figure:: waveform_tt.png
   :width: 90%

   Zero input at ``tt``, FREQ 6, BAL 16, from the ``waveform`` testbench
   (``make plots``, ``signoff sim signoff/asdm.toml waveform --corner tt``
   on commit 51c9ac3's circuits), macro with every block extracted.

6. Circuit
==========

Every transistor is an ``sg13_lv`` device, whose model cards state a valid
range of L from 0.13 um to 10 um and of W from 0.15 um to 10 um. Widths
above 10 um are split into fingers of at most 10 um, and long gates stay
single gates. 102 of the macro's 180 transistors are longer than 10 um,
every device of the OTA among them (design notes, section 8). The kit
characterises neither flicker noise nor mismatch beyond 10 um of length,
so the figures that rest on them rest on the model's extrapolation: the
OTA's in-band noise and with it the noise estimate in ``sndr`` and
``sndr_54`` (section 10), and the mismatch rows of the trim
(``freq_trimmed_mismatch``, ``freq_held_mismatch``,
``offset_trimmed_mismatch``, ``offset_held_mismatch`` and
``offset_sigma_untrimmed``).

6.1 Transconductor
------------------

The OTA has a PMOS multi-tanh doublet input, two pairs with their own tails
and input devices in the ratio 4:1, crossed, over NMOS diode loads mirrored
by 3 to the output. Its main devices are listed below. Every unit is its own
instance, so that mismatch is drawn per device.

======================== ================= ===================================================
Devices                  Size              Role
======================== ================= ===================================================
8 tail units             PMOS 5u/20u       two tails on ``bias_tail``, 100 um2 a unit for
                                           flicker noise
10 input units           PMOS 10u/20u      doublet, 4:1 each pair, wells at ``vdd``
8 loads and mirrors      NMOS 0.8u/150u    diode loads and ``B = 3`` copies, 120 um2 a unit
2 output mirror devices  PMOS 30u/30u, in  1:1 mirror into ``p``, 900 um2 a device for
                         three 10u fingers flicker noise, fingers within the cards' width
======================== ================= ===================================================

6.2 Oscillator
--------------

The oscillator's devices are listed below.

================== ======================== =============================================
Devices            Size                     Role
================== ======================== =============================================
30 capacitor units ``cap_cmim`` 5.7u x 5.7u ``C1`` 13, ``C2`` 13, ``C3`` 4
first stage        PMOS 2.5u/1u over        ratioed inverter, at least ``Ic/2`` at its
                   NMOS 0.4u/12u            trip point at ``ss_cold``
second stage       PMOS 0.3u/0.2u over      low thresholds, so ``a2`` moves before ``a1``
                   NMOS 0.15u/0.4u          reaches a rail
chain stages       minimum to 2u/0.13u      drive ``C3`` (``kick``), ``yb`` and ``y``
4 up units         PMOS 2.5u/10u            charge source ``Iup`` on ``bias_up``
4 down units       NMOS 0.3u/40u            discharge source ``Idown`` on ``bias_down``
steering switches  PMOS 0.5u/0.5u,          each source to ``p`` or to its dump node
                   NMOS 0.3u/0.5u
dump diodes        PMOS 0.5u/5u, three      hold the dump nodes near ``p``
                   NMOS 0.15u/15u
================== ======================== =============================================

6.3 Bias and trim DAC
---------------------

The reference current enters a stack of six NMOS diodes, whose quarter
copy drives a PMOS reference line of 32 fingers. PMOS FREQ legs (27 fingers
fixed plus binary legs of 1 to 8 fingers) steer into the master line or to
``vss``, so one code moves ``Im`` by 1/32 of the reference. ``bias_tail``
carries ``Im/4`` in one tail unit. A BAL reference built of the same
fingers sets the BAL legs, which PMOS switches steer between the down
branch and the fold branch of the up side. Every diode on the path to
``Iup`` and ``Idown`` sits at 4 Ut or more at ``ff_hot``, except the down
diode, whose drain an amplifier holds at half the supply (section 14). A
start-up pulse pulls every line toward its level and is off once ``start``
has fallen to ``vss``.

The down amplifier compares the down diode's drain ``xdown`` with
``half_vdd`` and drives ``bias_down``. Each input of its PMOS pair is split
into a straight 2.7u/1u device (``XMA1``, ``XMA2``) and a crossed 1.3u/1u
device (``XMA1X``, ``XMA2X``), which leaves 0.35 of the pair's ``gm`` at the
same tail current. The loop is compensated by ``CDC``, a 16u x 16u
``cap_cmim`` from ``xdown`` to ``bias_down``, with no further capacitor on
``bias_down``. The lower ``gm`` raises the phase margin from about 42 to
about 70 degrees at ``tt`` and keeps the overshoot of a BAL step within the
row ``down_step_overshoot`` (design notes, section 3.22).

The code steps fitted from operating points of the bias block, with the
source copies held at the mean level of ``p`` in their phase, are listed
below. The FREQ step is ``1/(freq_offset + 6)`` of the currents at code 6.
They come from the parameter files of section 11.3, which the ``model``
testbench of the run of 51c9ac3 wrote again unchanged.

=============================================== ========= ========= =========
Step                                            tt        ss_cold   ff_hot
=============================================== ========= ========= =========
BAL step of ``Idown - Iup``, nA                 0.558     0.548     0.556
FREQ step of ``Iup + Idown``, % at code 6       3.01      3.01      2.89
=============================================== ========= ========= =========

6.4 Block figures
-----------------

The figures of the blocks alone are listed below. The OTA rows are from the
``ota`` testbench of ``signoff run signoff/asdm.toml`` in the clean-clone
run of 51c9ac3, on the folded extraction of the OTA. The oscillator rows are
from the oscillator testbench of ``make blocks`` on the schematic, fed from
ideal testbench bias at 12.2 nA, from a run before the blocks were drawn,
which the clean-clone run does not repeat.

=============================================== ========= ========= =========
Figure                                          tt        ss_cold   ff_hot
=============================================== ========= ========= =========
oscillator frequency at 12.2 nA, kHz            49.9      43.3      53.8
loop delay ``4*tau``, % of the period           4.3       15.4      1.9
first stage at its trip point, nA               70.9      6.87      288
first stage, average, nA                        37.1      3.14      183
trip point, V                                   0.293     0.244     0.369
OTA ``Gm``, nS                                  600       654       503
OTA in-band noise, 0.5 Hz to 30 Hz, uVrms       7.11      6.81      7.73
OTA third harmonic at 10 mV peak, dBc           -89.2     -89.5     -84.8
OTA ``Gm*rout``                                 129       131       117
=============================================== ========= ========= =========

7. Layout
=========

7.1 Blocks and macro
--------------------

Every block is drawn by a Magic script of its own, which places the kit's
generators from a device table in the schematic's names and wires them on
fixed tracks without a router (``make layout``). The macro's script reads
the three blocks' GDS, places them and draws only the top's wires. The
cells and their sizes, from the sign-off's area figures, are listed below.

============= ======================== =================== ==========
Cell          Script                   Size                Area
============= ======================== =================== ==========
``asdm_osc``  ``layout/asdm_osc.tcl``  101.4 um x 167.3 um 16961 um2
``asdm_ota``  ``layout/asdm_ota.tcl``  296.1 um x 133.7 um 39580 um2
``asdm_bias`` ``layout/asdm_bias.tcl`` 295.4 um x 226.6 um 66941 um2
``asdm``      ``layout/asdm.tcl``      350.1 um x 445.1 um 155831 um2
============= ======================== =================== ==========

The results of the DRC, LVS and extraction checks of the four
configurations with a drawing, in the clean-clone run of commit 8bffae0,
are listed below.
DRC is the kit's KLayout deck, LVS is netgen on Magic's extraction, and the
wiring is the capacitance that the capacitance-only extraction adds over
the cell.

============= ============ ===================== ================
Cell          DRC          LVS                   Wiring extracted
============= ============ ===================== ================
``asdm_osc``  no violation 58 devices, 6 ports   427.3 fF
``asdm_ota``  no violation 28 devices, 6 ports   1589 fF
``asdm_bias`` no violation 130 devices, 15 ports 3562 fF
``asdm``      no violation 216 devices, 15 ports 5703 fF
============= ============ ===================== ================

7.2 Oscillator core
-------------------

The capacitor array is an eight by eight grid with ``C3`` in the centre,
``C1`` and ``C2`` interleaved around it on a common centroid and a ring of
dummy units tied to ``vss``. ``p`` is the top plate of every unit and runs
on TopMetal1. The source rows carry dummies at their ends, and the inverter
chains and switches sit below the array with ``a1`` on one short track.

.. figure:: asdm_osc_layout.png
   :width: 60%

   The drawn core, from the GDS of ``make layout`` by ``make
   layout-plot``.

The step ratio of ``hysteresis_step`` on the extracted core is 0.1232 at
``tt``, 0.1249 at ``ss_cold`` and 0.1195 at ``ff_hot``, against 0.11875 to
0.13125 (``signoff run signoff/asdm_osc.toml``, run of 51c9ac3). The
extraction adds 61.4 fF of wiring at ``p`` (design notes, section 5.3).

7.3 OTA and bias block
----------------------

The OTA is drawn in thirteen rows: the doublet input row, the tail row, ten
rows of one 150 um load each, and the PMOS output mirror in 10 um fingers.
Its input units share one centroid with a dummy in the centre slot, and the
tail, load and mirror groups are interleaved with dummies at their ends
(design notes, section 9). The bias block is drawn as columns of flat kit
units, with the reference stacks, the mirrors, the FREQ array, the logic,
the two BAL columns and the loads from west to east. The FREQ and BAL legs
are placed in mirrored pairs about each array's centre, and the down loop
sits at the top of the loads column under the block's north-east bias pins
(design notes, section 10).

7.4 Macro
---------

The bias block is turned a quarter clockwise and stands in the south-west
corner with its trim pins on the west edge. The oscillator core stands east
of it, under the OTA, which spans the north. The OTA's ``out`` pin lies
over the core's ``p`` column, so ``p`` is one straight Metal4 run between
the core's ``vdd`` and ``vss`` columns. The bias lines run down the core's
columns and west under the core into the bias block's corner, and
``bias_tail`` takes the gap between the bias block and the OTA. No ``y``,
``kick`` or trim line runs beside or across ``p`` or a bias line, and
``vdd`` and ``vss`` are Metal5 rails on the west and east edges, strapped to
every block. The macro measures 350.1 um by 445.1 um, 0.156 mm2 for
0.1235 mm2 of blocks, within the project's limit of 0.16 mm2
(``macro_area``). The pin map is listed below in macro coordinates, with
the origin at the lower left corner.

====================== ===== ====== ======================================
Pin                    Edge  Layer  Place (um)
====================== ===== ====== ======================================
``vdd``                west  Metal5 x 0 to 3, full height
``vss``                east  Metal5 x 347.08 to 350.08, full height
``inp``                north Metal4 x 173.58 to 173.98
``inn``                north Metal4 x 179.58 to 179.98
``y``                  east  Metal4 y 190.93 to 191.33
``iref``               west  Metal4 y 292.84 to 293.24
``freq3`` to ``freq0`` west  Metal4 y 160.72 to 163.52, 0.8 um pitch
``bal4`` to ``bal1``   west  Metal4 y 163.92 to 166.72, 0.8 um pitch
``bal0``               west  Metal4 y 167.92 to 168.32
====================== ===== ====== ======================================

Magic writes the LEF abstract ``build/layout/asdm.lef`` beside the GDS with
``lef write -hide``. It holds ``CLASS BLOCK``, a size of 350.08 um by
445.13 um, the 15 pins above, and every layer of the inner drawing under
obstructions, so that the router of the surrounding chip cannot run over
``p`` or the bias lines. The sign-off's LEF check of
``signoff/asdm_macro.toml`` passes with 15 pins, the size above and every
piece of metal under a pin or an obstruction. Each pin carries its
direction and use: ``vdd`` and ``vss`` are ``INOUT`` of ``POWER`` and
``GROUND``, ``y`` is an ``OUTPUT`` and every other pin an ``INPUT``, all of
``SIGNAL``.

.. figure:: asdm_layout.png
   :width: 60%

   The drawn macro, from the GDS of ``make layout`` by ``make
   layout-plot``, with the OTA at the top, the turned bias block at the
   lower left and the core at the right.

8. Production trim
==================

The trim runs at 0.6 V and 27 C with both inputs shorted at 0.1 V, and
counts the period and the high time of ``y``. FREQ is set first, by
successive approximation of the offset-free frequency
``(1/T_low + 1/T_high)/4``, so that the untrimmed offset cannot bias it.
The nearer of the last code and the next one up is kept. BAL is then set
by successive approximation of the duty toward 0.5, again keeping the
nearer of two codes. The search needs 9 to 12 measurements. Before it
counts, the tester waits five periods (100 us at 50 kHz) after each BAL
change and longer after each FREQ change, which settles more slowly
(section 4.3).
``tcl/trim.tcl`` holds the search, and ``benches/trim.tcl`` drives it
against ngspice.

The target is 49.3 kHz, not 50 kHz. The step ``H`` is proportional to
``vdd``, so the frequency with the trim held rises by about 9.1% at 0.55 V
and falls by about 7.7% at 0.65 V. From 49.3 kHz these give 53.8 kHz and
45.5 kHz, which sit equally far inside 57.5 kHz and 42.5 kHz in ratio, and
leave the drift of the currents and of the loop delay the same room on
either side.

The trim of ``signoff run signoff/asdm.toml`` in the clean-clone run of
51c9ac3 chose FREQ 6 at ``tt``, 12 at ``ss_cold`` and 3 at ``ff_hot`` with
BAL 15 at each, and 5 to 8 over the mismatch samples, and left the offset
within -0.197 mV to -0.059 mV at the corners. Each search took 9 or 11
records. These codes hold with the testbenches' reference source of
section 3. A weaker reference raises every FREQ code and narrows the margin
at the slow corner. The figure below shows the frequency at zero input with
the trim held.

.. figure:: freq_held.png
   :width: 80%

   Frequency at zero input with the trim from 0.6 V and 27 C held, rows
   ``freq_held`` and ``freq_trimmed`` of ``signoff run signoff/asdm.toml``
   in the clean-clone ``.ci/run`` of commit 51c9ac3 (``trim`` testbench,
   macro with every block extracted), drawn by ``make datasheet-plots``.

In the run of 51c9ac3 the highest held frequency is at ``ff_hot``, 0.55 V
and 70 C, and the lowest at ``tt``, 0.65 V and 0 C.

9. Power
========

The macro draws 113.5 nW at ``tt``, 0.6 V, zero input, with the reference
current counted at ``vdd`` (row ``power``, 189.1 nA). The macro's own
transient does not split its supply current, so the branches below are
taken from the block testbenches at ``tt`` of the same ``signoff run
signoff/asdm.toml`` in the clean-clone run of 51c9ac3, except the first
stage, which comes from ``make blocks`` (section 6.4). The last line but
one is the difference from the total.

============================================== ======== ======== =========================================
Branch                                         Current  Power    Source
============================================== ======== ======== =========================================
reference ``iref``                             10.3 nA  6.2 nW   ``bias`` testbench
bias block                                     22.4 nA  13.4 nW  ``bias`` testbench
OTA                                            79.4 nA  47.6 nW  ``ota`` testbench
charge source ``Iup``, always drawn            12.5 nA  7.5 nW   ``bias`` testbench
discharge source ``Idown``, while ``y`` is low 6.4 nA   3.8 nW   12.6 nA times ``1 - D`` (0.51, ``power``)
first stage of ``inv1``, average               37.1 nA  22.3 nW  oscillator testbench of ``make blocks``
chains, ``C3`` kicks, ``y`` load, leakage      21.0 nA  12.6 nW  difference from the total
total                                          189.1 nA 113.5 nW row ``power``
============================================== ======== ======== =========================================

10. Noise and SNDR
==================

The in-band noise is taken from ``.noise`` over 0.5 Hz to 30 Hz. The OTA
alone (``ota`` testbench) gives 7.11, 6.81 and 7.73 uVrms at ``tt``,
``ss_cold`` and ``ff_hot``. The ``model`` testbench runs ``.noise`` on the
OTA, the bias block and copies of the charge and discharge units together,
with their outputs held at levels of ``p``. It refers the noise of
``Iup - Idown`` to the input beside the OTA's own and gives 8.18, 7.90 and
8.94 uVrms. This is the figure that the SNDR uses.

The SNDR is measured on the model with a 10 Hz, 20 mVpp input at the codes
that the production trim chose on the model. The model's ``y`` is averaged
over 2000 frames of 1 ms, a 10 Hz sine is fitted, and the residue from
0.5 Hz to 30 Hz (the 30 Hz bin included) is the model's own error. The
``.noise`` estimate, referred to the duty by the tone's own gain, is added
to it as power. The results of the ``model`` testbench of ``signoff run
signoff/asdm.toml`` in the clean-clone run of 51c9ac3 are listed below.

============================================ ===== ======= ======
Figure (``model`` testbench)                 tt    ss_cold ff_hot
============================================ ===== ======= ======
codes of the trim on the model, FREQ and BAL 7, 15 14, 14  4, 16
in-band noise from ``.noise``, uVrms         8.18  7.90    8.94
SNDR of the model alone, dB                  72.62 72.18   74.72
SNDR with the noise estimate, dB             58.56 58.83   57.87
============================================ ===== ======= ======

The noise estimate dominates at every corner. The model's trim runs at each
corner's own supply and temperature, so its codes differ from those of the
production trim in section 8, which runs at 0.6 V and 27 C.

.. figure:: model_spectrum.png
   :width: 80%

   Spectrum of the model's frame averages at ``ff_hot``, the corner of the
   lowest SNDR, relative to the 10 Hz tone, from the ``model`` testbench
   of ``signoff run signoff/asdm.toml`` in the clean-clone ``.ci/run`` of
   commit 51c9ac3 (``tone/frames.txt``), drawn by ``make datasheet-plots``. The
   ``.noise`` estimate is not in these samples and enters the SNDR as
   power.

11. Model
=========

11.1 Equations
--------------

The real-number model ``model/asdm.sv`` computes each half period of ``y``
from the charge form of section 5, with its currents sampled at the start
of the half period. Its relations are listed below, with ``v = inp - inn``
held within ``+-v_range``.

=============================== =====================================================================
Quantity                        Expression
=============================== =====================================================================
FREQ scale of the sources       ``m = (freq_offset + FREQ)/(freq_offset + 6)``
FREQ scale of the OTA           ``m_ota = (ota_freq_offset + FREQ)/(ota_freq_offset + 6)``
reference scale                 ``x = iref/iref_fit``
charge source                   ``Iup = x*m*(up_center + up_step*(BAL - 16))``
discharge source                ``Idown = x*m*(down_center + down_step*(BAL - 16))``
OTA current                     ``i = x*m_ota*(ota_i0 + ota_g1*v + ota_g2*v^2 + ota_g3*v^3)``
phase shift                     ``s = x*m_ota*ota_shift``
charge per half period          ``Q = c3*vdd + (Iup + i + s)*tau_up + (Idown - i + s)*tau_down``
charge phase (``y`` low)        ``T_low = Q/(Iup + i + s)``
discharge phase (``y`` high)    ``T_high = Q/(Idown - i + s)``
duty cycle                      ``D = (Iup + i + s)/(Iup + Idown + 2*s)``
=============================== =====================================================================

``p`` sits below the trip point while it charges and above it while it
discharges, so the OTA's output conductance adds ``s`` to the current of
either phase. A phase whose current is not positive holds ``y`` and is
tried again when an input moves.

11.2 Fit
--------

The ``model`` testbench fits every parameter at the run's corner from
block runs in ngspice, on the folded extractions of the oscillator core, the
OTA and the bias block. The fit is static: it rests on DC sweeps and
operating points of the blocks and on DC records of the oscillator.

- ``trip`` is where a reference copy of the first stage crosses
  ``vdd/2`` in a DC sweep.
- ``c3``, ``tau_up`` and ``tau_down`` are fitted by least squares to
  ``Q = T_low*Iup = T_high*Idown`` over four oscillator runs on testbench
  currents (``Iup``, ``Idown`` at 1 and 1, 1.5 and 0.5, 0.5 and 1.5, 0.7
  and 0.7 of the unit). The three are fitted together, so ``c3`` is the
  effective charge per volt of the step and not the drawn ``C3`` alone.
- The source laws come from operating points at BAL 0, 8, 16, 24 and 31
  and FREQ 0, 3, 6, 9, 12 and 15, with the source copies at the mean level
  of ``p`` in their phase.
- The OTA's cubic is fitted over -15 mV to +15 mV to the mean of its
  currents with the output at the mean level of ``p`` in either phase, and
  ``ota_shift`` is half their difference. A sweep at FREQ 15 sets
  ``ota_freq_offset``.
- ``noise_uvrms`` is the ``.noise`` figure of section 10.

In the run of 51c9ac3 the largest fit residues are 0.014% of
``Iup + Idown`` for the sources, 0.0043% of full-scale current for the OTA,
and 0.61%, 3.35% and 1.01% of ``Q`` for the charge at ``tt``, ``ss_cold``
and ``ff_hot``.

11.3 Parameters
---------------

The parameters written by ``make model-params`` (``model/asdm_tt.par``,
``model/asdm_ss_cold.par``, ``model/asdm_ff_hot.par``) are listed below.
The ``model`` testbench of the clean-clone run of 51c9ac3 fitted the same
values at every corner.

=================== ========= ========= ========= =========
Parameter           Unit      tt        ss_cold   ff_hot
=================== ========= ========= ========= =========
``vdd_fit``         V         0.60      0.55      0.65
``temp_fit``        C         27        0         70
``iref_fit``        nA        10.0      10.0      10.0
``freq_offset``               27.265    27.202    28.621
``up_center``       nA        12.467    12.252    12.458
``up_step``         nA        -0.2753   -0.2710   -0.2706
``down_center``     nA        12.721    12.479    12.884
``down_step``       nA        0.2823    0.2772    0.2852
``ota_i0``          nA        -0.1182   -0.4609   0.0307
``ota_g1``          nS        621.1     668.5     517.3
``ota_g2``          nA/V2     -5.06     -26.80    -4.11
``ota_g3``          nA/V3     300.1     -96.2     891.0
``ota_shift``       nA        0.1775    0.1781    0.1629
``ota_freq_offset``           29.497    29.131    36.005
``v_range``         mV        15        15        15
``c3``              fF        210.3     257.5     186.7
``tau_up``          ns        230.0     320.1     79.3
``tau_down``        ns        193.2     643.7     95.9
``trip``            V         0.293     0.244     0.370
``noise_uvrms``     uVrms     8.18      7.89      8.94
=================== ========= ========= ========= =========

11.4 Agreement with the transistors
-----------------------------------

The ``model`` testbench runs the whole macro, blocks extracted, at six DC
points, -10, 0 and +10 mV at FREQ 6, BAL 16 and at FREQ 13, BAL 6, each a
record of one cycle, and the model at the same points. In the clean-clone
run of 51c9ac3 the largest duty difference is 0.0011 at ``tt`` and 0.0042
at ``ss_cold`` (FREQ 6, BAL 16, +10 mV), and 0.0040 at ``ff_hot`` (FREQ 13,
BAL 6, zero input), against 0.01. The frequency, which no row holds,
differs from the transistors' by at most -0.72% at ``tt``, +6.2% at
``ss_cold`` (FREQ 13, BAL 6, +10 mV) and -1.5% at ``ff_hot``. The model's
duty slope at FREQ 6, BAL 16 is 24.36, 26.70 and 20.24 /V, against the
``duty_slope`` row's 24.39, 26.87 and 20.17 /V. The model's ``iref_fit`` of
10 nA stands for the testbenches' reference source of section 3.

The model's duty follows the transistors over the band of inputs that are
slow against the OTA's ``Gm`` bandwidth. The fit is static, and
``model_agreement`` compares the model with the macro at DC inputs of -10,
0 and +10 mV only. The -3 dB frequency of ``Gm`` on the extracted OTA is
6.5 kHz or more (``gm_bandwidth``, section 4.3), and ``Gm`` carries
0.3 degrees of phase at 30 Hz at ``tt`` (design notes, section 9.3). The
fit therefore holds over the 30 Hz band. Faster inputs lie outside what the
model was compared on.

.. figure:: model_duty.png
   :width: 80%

   Duty against input, model curves at FREQ 6, BAL 16 and transistor
   points from the ``model`` testbench at ``tt``, ``ss_cold`` and
   ``ff_hot`` in the clean-clone run of commit 51c9ac3 (macro with every
   block extracted), drawn by ``make datasheet-plots``.

.. figure:: model_freq.png
   :width: 80%

   Frequency against input from the same runs of commit 51c9ac3.

12. Read-out
============

``asdm_readout`` turns ``y`` into 16-bit samples for the patch's digital
core. It is a soft block in synthesisable SystemVerilog (``rtl/``) with its
constraints (``rtl/asdm_readout.sdc``), for the 1.2 V core domain, where
the kit's standard cells are characterised, and it is closed once in the
kit's stock OpenROAD flow to show that it routes and meets timing. ``y``
swings 0.55 V to 0.65 V and reaches the core through a level shifter, which
is not built yet, so every figure below drives ``y_core`` from the model.

12.1 Ports
----------

The ports of ``asdm_readout`` are listed below. Its parameters are the
decimation ``R`` (default 16384, a power of two) and the window ``W`` of the
ones count (default 64, a power of two from 2 to 64).

================ ========= ===============================================================
Port             Direction Function
================ ========= ===============================================================
``clk``          input     read-out clock, 4.096 MHz nominal, constrained at 8.192 MHz
``rst_n``        input     asynchronous reset, active low, released synchronously by the core
``y_core``       input     the macro's ``y`` in the core domain, asynchronous to ``clk``
``sample[15:0]`` output    signed ``D - 0.5`` scaled to full range, two's complement
``sample_valid`` output    high for one ``clk`` period with each new sample, decoded from
                           registers, to be sampled on ``clk``
``period[15:0]`` output    ``clk`` periods over 64 rising edges of the synchronised ``y``,
                           0 until the first group ends, saturating at 65535. The first
                           value after reset is short by up to one period of ``y`` when
                           ``y_core`` is high at the release, so read from the second group
================ ========= ===============================================================

12.2 Filter and latency
-----------------------

``y_core`` passes a two-flop synchroniser. Its ones are counted over
windows of ``W`` clocks, and a ``sinc^3`` decimates the window counts by
``K = R/W``. The response from the duty of ``y`` to the sample is

``H(f) = [sin(pi*f*W/fc) / (W*sin(pi*f/fc))] * [sin(pi*f*R/fc) / (K*sin(pi*f*W/fc))]^3``

with ``fc`` the clock. Full scale is ``W*K^3``, so ``sample = 65536*(D -
0.5)``, saturated at +32767 and -32768, and one LSB is 1.5e-5 of duty, 0.6
uV to 0.8 uV at the input. At 4.096 MHz with the defaults the block gives
250 S/s, and the figures below follow from ``H``.

=============================================== ===================
Figure                                          4.096 MHz, defaults
=============================================== ===================
output rate                                     250 S/s
droop at 10 Hz, 20 Hz, 30 Hz                    0.07, 0.27, 0.62 dB
rejection of the carrier, 45 kHz to 55 kHz      at least 138 dB
group delay of the filter                       24511.5 clocks, 5.98 ms
last synchronised sample to ``sample_valid``    3*W + 1 clocks
``rst_n`` released to the first valid sample    3*R + W clocks, 12.02 ms
=============================================== ===================

``sample_valid`` stays low for the first two decimated outputs after
reset, whose filter history is incomplete. A harmonic of ``y`` within 30 Hz
of a multiple of ``fc/W`` (64 kHz) is aliased into the band by the window
decimation and held only by the ones count's own notch. The worst case is
the fourth harmonic of ``y`` near 48 kHz, at most 1.3 uV at the input at a
duty of 0.375 or 0.625, and it vanishes at a duty of 0.5.

The synchroniser knows each edge of ``y`` to one clock period, so it adds
white error to the duty of ``sqrt(B*fy/3)/fc`` rms in a band ``B`` with
``y`` at ``fy``. It is not noise-shaped, since the high times of successive
cycles do not telescope.
At 49.3 kHz and 30 Hz that is 1.7e-4 of duty at 4.096 MHz, 7.1 uV, 6.5 uV
and 8.4 uV at the input at ``tt``, ``ss_cold`` and ``ff_hot``. An input
held more than about 0.5/S from the offset, 19 mV to 25 mV over the corners
with the slopes ``S`` of section 4.1, holds ``y`` at a rail, and the sample
then reads +32767 or -32768.

12.3 Clock, accuracy and power
------------------------------

The figures below give the chain's SNDR and its error at lock points from
``make readout-clocks`` (the ``readout`` bench at each clock with ``R``
scaled to keep 250 S/s) and the power from ``make readout-power`` (the
flow's routed design with the same activity at each clock), both run on
8bffae0. ``sndr_db`` is the tone's SNDR in 30 Hz with the modulator's
``.noise`` estimate added, and ``dc_error_uv`` the worst rms error in 30 Hz
at the four lock points of the codes that each corner trims to, with the
model's seeded noise on.

=========== ===================== ===================== ==========
Clock       ``sndr_db`` (dB)      ``dc_error_uv`` (uV)  Power (uW)
            tt / ss_cold / ff_hot tt / ss_cold / ff_hot typical
=========== ===================== ===================== ==========
2.048 MHz   54.41 / 54.28 / 53.14 13.2 / 17.7 / 18.1    3.56
4.096 MHz   56.75 / 57.24 / 55.67 8.9 / 6.7 / 8.2       6.74
8.192 MHz   58.11 / 58.51 / 57.19 3.6 / 4.3 / 4.1       13.08
=========== ===================== ===================== ==========

.. figure:: readout_clocks.png
   :width: 80%

   SNDR, error at lock points and power of the read-out against its clock,
   from the runs named above, drawn by ``doc/plot_readout.py``.

4.096 MHz is the default clock. It keeps ``sndr_db`` 1.6 dB or more above
the 54 dB goal at every corner at half the power of 8.192 MHz, while
2.048 MHz misses 54 dB at ``ff_hot`` and doubles the error at lock points.
The error at lock points is the synchroniser's white level (section 12.2),
so the 8 uV goal of ``dc_error_uv`` is met only at 8.192 MHz, where the
read-out takes 13.08 uW. Neither clock meets the 2.5 uW budgeted for the
read-out (section 12.5). The block is timed at 8.192 MHz, so either clock
can be used, and both ``R`` and the consumer's sample rate are then set to
suit. The read-out samples ``y`` on the rising clock edge alone, so no
figure is given for both edges.

12.4 Lock points
----------------

Where the period of ``y`` is a whole number of clock periods, its edges keep
their phase against the clock for many cycles, and a noiseless model reads
up to hundreds of microvolts off there. The modulator's own noise breaks
the lock: the white current noise at ``p`` that the model bench takes from
``.noise`` (4e-25 A^2/Hz) moves each half period by about 100 ns rms,
several clock periods. ``make readout-scan`` ran every lock point of each
corner's trimmed codes over +-15 mV with the seeded noise on, in records
of 40 samples (run on ebcda41). The worst errors were 8.24 uV at ``tt``
(186 lock points), 9.01 uV at ``ss_cold`` (282) and 12.12 uV at ``ff_hot``
(102), with 5.3, 4.7 and 7.2 uV rms over the points, the same level as
between lock points, so no lock point stands out.

12.5 Area and power
-------------------

The flow's figures at the defaults are listed below, from the ``readout_flow``
bench of the clean-clone run of 8bffae0.

=========================================== ==================
Figure                                      Value
=========================================== ==================
core area, inside the supply ring           45316 um2
die area                                    62360 um2
flip-flops on ``clk``                       9
power at 4.096 MHz, 1.2 V, 25 C             6.74 uW
=========================================== ==================

The power comes from OpenROAD's report on the routed netlist with its
parasitics, with switching activity from an Icarus run of that netlist
driven by ``y`` at a duty of 0.5 and 50 kHz. A flip-flop on ``clk`` costs
about 245 nW at 4.096 MHz in the typical Liberty whatever its data does,
so the nine on ``clk``, their tree and their gates take about half of it,
and the 2.5 uW budgeted cannot be met with a synchroniser and a window
counter on the full clock (``readout_power``, section 14). The macro itself
draws 113.5 nW.

12.6 Production trim through the read-out
-----------------------------------------

Once ``y`` feeds only the level shifter and the read-out, the trim reads
both codes through it. With the clock at ``fc``, ``period`` gives the mean
period of ``y`` as ``T = period/(64*fc)``, and a valid sample gives the duty
as ``D = 0.5 + sample/65536``. The offset-free frequency is then

``f = (1/T_low + 1/T_high)/4 = 1/(4*T*D*(1 - D))``

which the FREQ search judges, and the BAL search drives ``sample`` toward 0.
At 49.3 kHz and 4.096 MHz ``period`` reads about 5317, one count in 0.019%
against a FREQ step of about 3%, and one LSB of ``sample`` is 1.5e-5 of
duty against a BAL step of about 0.012. A sample spans three output periods
of ``y``, so after each code change the tester discards the three samples
that follow it and reads the fourth, 16 ms at the defaults, and it reads
``period`` from the second group of 64 edges that ends after the change.

13. Verification
================

13.1 Configurations and testbenches
-----------------------------------

CI runs ``make test``, which netlists, runs the Tcl tests, draws every
block and the macro, extracts and folds them (``make extracted``), and then
runs ``signoff run`` on the five configurations listed below. Every row is
judged at ``tt``, ``ss_cold`` and ``ff_hot``. The limits of ``asdm`` and
``asdm_osc`` are the locked limits of the specification, and those of the
other three are the project's own.

=========================== =============== ===================================== ======================
Configuration               Cells           Checks and rows                       Fault
=========================== =============== ===================================== ======================
``signoff/asdm.toml``       three blocks    every locked row, the read-out's      ``ota_tail_width``,
                                            rows, stretch rows                    ``ota_mirror_area``,
                                                                                  ``readout_last_edge``
``signoff/asdm_osc.toml``   ``asdm_osc``    DRC, LVS, ``hysteresis_step``         ``c3_lost_in_array``
``signoff/asdm_ota.toml``   ``asdm_ota``    DRC, LVS, ``gm_bandwidth``            ``ota_input_gate``
``signoff/asdm_bias.toml``  ``asdm_bias``   DRC, LVS, ``down_step_overshoot``,    ``bias_bal_leg_short``
                                            ``down_step_settling``
``signoff/asdm_macro.toml`` ``asdm``, flat  DRC, LVS, LEF, ``macro_area``,        ``y_via_missing``
                                            ``offset_fixed_codes``
=========================== =============== ===================================== ======================

Every drawn block is simulated from its capacitance-only extraction. Magic
extracts every finger and dummy as a device of its own, so ``tcl/fold.tcl``
folds the extraction back into the schematic's instances, drops shorted
dummies and keeps every capacitor, and the configurations take the folded
netlists through the sign-off's ``extracted`` key (design notes, section
12). The macro's flat extraction is folded the same way against its joined
schematic. The top cell ``spice/asdm.spice`` holds only the three
instances, which LVS reads. The drawn top's wiring capacitance,
``spice/asdm_wiring.spice`` from ``make wiring``, is put beside them in the
simulated top cell ``build/spice/asdm.spice`` only, and every net carries
1 fF more (``cshunt``). The ``[spice]`` options of ``asdm`` and
``asdm_macro`` are ``method=gear reltol=1e-4 cshunt=1e-15 trtol=1
bypass=1``, and the block configurations use the same options without
``bypass``. Without ``cshunt`` and ``trtol=1``, which keeps the step small
into each edge of ``y``, the kit's MOS models stop the transient at some
edges with a timestep too small. ``bypass=1`` skips the models of devices
whose terminals have not moved, which cut a trim record from 5.4 s to
3.9 s with the same figures to five digits.

Every testbench of ``asdm`` is a plain ngspice deck except the trim and the
model, which are command testbenches. Inputs are driven through 100 kOhm
with 1 pF at each pin, ``iref`` by the source of section 3, trim pins
through 1 kOhm, and ``y`` drives ``sg13g2_buf_1`` with 20 fF of wire. Each
DC input is its own transient from its own operating point and ends at the
second rising edge of ``y``, one whole cycle after the first. The sessions
of the trim and the model, and the ``modulate`` and ``slope`` decks, start
every record with ``p`` at the level that a first record at zero input
measured beside the trip point (design notes, sections 4.8 and 4.9). The
records of ``modulate``, ``slope`` and ``offset`` are kept in
``benches/dc_records.spice``. The testbenches are listed below.

========================================== ========================================================================
Testbench                                  What it runs
========================================== ========================================================================
``modulate``, ``slope``                    a first record at zero input that places ``p``, then DC inputs of -10, 0
                                           and +10 mV, one cycle each
``startup``                                supply ramp over 10 us, every node from 0 V and ``iref`` rising with the
                                           supply, to the third edge of ``y``
``psr_step``                               slope records, then 0.55 V to 0.65 V at 300 us and back at 600 us
``psr_ripple``, ``psr_ripple_10mhz``       slope records, then 20 mVpp square ripple with 1 ns edges, the 10 MHz
                                           ripple from 100 us
``power``                                  zero input, 8 cycles after one, supply current with ``iref``
``trim``                                   the production trim, then the held codes at the run's supply and
                                           temperature
``model``                                  block runs, fit, transistor and model DC points, the trim and the
                                           tone on the model
``osc``, ``ota``, ``bias``, ``bias_codes`` the blocks alone, printed as stretch rows
``osc`` (``asdm_osc``)                     the drawn core fed from testbench mirrors, step of ``p`` at each kick
``ota_ac`` (``asdm_ota``)                  ``.ac`` of the drawn OTA with its output held at ``vdd/2``
``bias_step`` (``asdm_bias``)              the drawn bias block from a dead supply, then a BAL step from 16 to 24
``offset`` (``asdm_macro``)                the flat extraction at FREQ 6, BAL 15, DC inputs of -10, 0 and +10 mV
``readout_logic``                          the read-out's RTL in Icarus on streams of its own, every sample against
                                           a direct-sum reference, no corner
``readout``                                block runs, fit and trim on the model, then the read-out's RTL driven by
                                           the model in Verilator: a tone and four DC inputs at lock points
``readout_flow``                           the stock flow, then timing at the slow and fast Liberty, DRC counts and
                                           power of the routed read-out, no corner
========================================== ========================================================================

``make crossings`` runs the blocks, the macro and the drawn core at four
crossings of the ranges (slow and cold at high supply, fast and hot at low
supply, and passives against transistors), ``make blocks`` the oscillator's
first-stage terms on the schematic, and ``make records`` records of one
cycle against records of four, both in the sessions and in the
``modulate`` deck. No block stopped working at a crossing, and every row
that these testbenches feed holds there. Their figures are in the design
notes (sections 4.5, 4.9 and 6).

13.2 Runs and CPU time
----------------------

The clean-clone ``.ci/run`` of commit 8bffae0 ended every one of the five
configurations with ``SIGNOFF PASS``, with 190 Tcl tests passed and 0
failed. It took 117.9 CPU minutes (6984.37 s user and 86.72 s system time
of ``/usr/bin/time``) and 25 min 52 s on 8 cores. This is over the 90 CPU
minutes budgeted (section 14). The trim testbench alone takes about 57
minutes: its 55 runs are set by the mismatch samples and the supply and
temperature points of the locked rows, and each runs about 11 one-cycle
records of the extracted macro. A looser ``reltol`` and node sets from the
first operating point were tried and did not cut a record enough (design
notes, section 12). The earlier clean-clone runs of 51c9ac3, 4c1b6dd and
7d8a1dd, before the read-out's testbenches, took 107.7, 109.0 and 97.7 CPU
minutes, which shows how far one configuration's CPU varies on this
machine. The clean-clone run of 31470b7, which shares the plusarg readers
of the model's testbenches in one include file and changes comments and
documents, gave the same figure for every row of the five configurations,
each with ``SIGNOFF PASS``, in 23 min 28 s and 108.2 CPU minutes, and that
of ad83520, which loads the routed read-out through one script for timing
and power, again in 26 min 46 s and 119.9 CPU minutes. The clean-clone
run of 7a62585, which changes documents alone, ended the same way in
10 min 58 s and 45.1 CPU minutes (2658.13 s user and 50.02 s system time)
on the present host.

The sign-off of ``signoff/asdm.toml`` in the run of 8bffae0 is split by
testbench below. Each figure is the span of the file times in each of that
testbench's run folders, added up over its runs, and each run is a single
thread, so it stands for CPU time.

===================================== ==== =========
Testbench                             Runs CPU (min)
===================================== ==== =========
``trim``                              55   56.6
``psr_step``                          3    8.2
``psr_ripple_10mhz``                  3    7.7
``psr_ripple``                        3    6.0
``startup``                           3    5.5
``readout_flow``                      1    5.2
``model``                             3    3.5
``readout``                           3    3.2
``modulate``                          3    1.5
``bias_codes``                        3    1.2
``slope``                             3    1.1
``power``                             1    0.6
``bias``                              15   0.5
``readout_logic``                     1    0.4
``osc``                               3    0.4
``ota``                               3    0.0
fault ``ota_mirror_area`` (``model``) 3    3.3
fault ``ota_tail_width`` (``slope``)  3    1.0
fault ``readout_last_edge``           1    0.3
total of the testbenches above             106.0
===================================== ==== =========

The read-out's testbenches (``readout_flow``, ``readout``,
``readout_logic`` and the fault that reruns the logic testbench) take
9.1 CPU minutes of the run, within the 10 minutes budgeted for them.

The checks of the configurations of the three drawn blocks and the drawn
macro took the wall times below in the same run, in seconds from its log,
with checks partly in parallel. The last column gives the CPU seconds of
the whole configuration in separate runs on this machine, from the run of
51c9ac3's tree (``asdm_bias`` before it took the folded extraction) and,
for ``asdm_macro``, from a run of the present outline.

============== === === ========== === ==== ===== =================
Configuration  DRC LVS Extraction LEF Rows Fault CPU, separate run
============== === === ========== === ==== ===== =================
``asdm_osc``   16  2   2              10   36    99.5
``asdm_ota``   18  5   5              6    9     69.5
``asdm_bias``  34  11  10             20   35    143.6
``asdm_macro`` 48  33  30         4   65   53    224.2
============== === === ========== === ==== ===== =================

``make model-params``, ``make wiring``, ``make crossings``, ``make
blocks``, ``make records``, ``make datasheet-plots`` and the read-out's
``make readout-flow``, ``make readout-power``, ``make readout-clocks``,
``make readout-scan`` and ``make readout-plot`` run outside CI.

13.3 Planted faults
-------------------

The faults below are applied to a copy by the sign-off and must fail the
named check. A circuit fault in the OTA writes the same slip into the
schematic and the layout script, so the drawn OTA still matches and only
the aimed row can catch it. The results are those of the clean-clone run of
8bffae0, at ``tt``, ``ss_cold`` and ``ff_hot`` for the two circuit faults.

====================== ========================================= ====================== ============================
Fault                  Slip                                      Must fail              Result
====================== ========================================= ====================== ============================
``ota_tail_width``     OTA tail units left 2.5 um wide at the    ``duty_slope``         13.35, 14.44 and 11.58 /V
                       20 um length, in schematic and script
``ota_mirror_area``    OTA output mirror drawn 3u/3u in place of ``sndr``               46.75, 47.03 and 45.96 dB
                       30u/30u, in schematic and script
``c3_lost_in_array``   the array map reads the ``C3`` units as   LVS                    ``p`` lacks one ``cap_cmim``
                       ``C1``
``ota_input_gate``     the gate of ``XMA3`` on ``inn`` in the    LVS                    nine PMOS against eight
                       OTA's script
``bias_bal_leg_short`` BAL leg ``XMB4`` typed with 15 units in   LVS                    ``XMB4`` 2.25u against 2.4u
                       place of 16
``y_via_missing``      the via that takes ``y`` down to Metal4   LVS                    ``y`` cut from the core
                       before the ``vss`` rail left out
``readout_last_edge``  the ones count takes the registered sum   ``readout_failures``   460 failures
                       of edge phases, so an edge in a window's
                       last clock falls into the next window
====================== ========================================= ====================== ============================

Each fault was caught: the two circuit faults failed their row at every
corner, the four layout faults failed LVS, and the logic fault failed the
logic testbench. The same logic fault applied by hand to a copy also took
``sndr_db`` of the ``readout`` bench at ``tt`` to 40.64 dB (design notes,
section 13.2), but no fault entry reruns that bench.

14. Open items
==============

Every row of the specification is met, but the items below stay open. The
first eight stand in ``signoff/pending``, the last in the runs above.

- The CPU of the sign-off (``cpu_budget``). The clean-clone run of 8bffae0
  took 117.9 CPU minutes against the 90 budgeted, about 57 of them in the
  trim testbench's 55 runs and 9.1 in the read-out's testbenches (section
  13.2, design notes, section 12). The run of 7a62585 took 45.1 CPU
  minutes on the present host, so the figure depends on the host and
  stays open until a run on the CI host shows it.
- The read-out's power (``readout_power``): 6.74 uW at 4.096 MHz against
  the 2.5 uW budgeted, because the flip-flops on the full clock and their
  tree alone take more than that in the kit's library (section 12.5).
- The read-out's error at lock points (``readout_dc_error``): 8.95 uV at
  ``tt`` and 8.17 uV at ``ff_hot`` at 4.096 MHz against the 8 uV goal, the
  synchroniser's own white level. 8.192 MHz meets it (section 12.3).
- The level shifter ``asdm_ls`` from the macro's 0.6 V to the 1.2 V core
  (``asdm_ls``) and the chain's transistor run through ``d_cosim`` with the
  production trim through ``period`` and ``sample`` (``readout_chain``) are
  not built. Until then the read-out's figures drive it from the model.
- The in-band noise of the OTA, the sources and the bias from ``.noise``
  is 8.18, 7.90 and 8.94 uVrms at ``tt``, ``ss_cold`` and ``ff_hot``,
  above the 8 uVrms budgeted for it (``noise_budget``). ``sndr`` and its
  54 dB stretch row are met with it.
- Records of one cycle differ from records of four by 0.103% in frequency
  at ``ff_hot`` and +10 mV in the sessions and by 0.119% in the
  ``modulate`` deck, against an aim of 0.1% (``records``, ``make records``,
  design notes, sections 4.8 and 4.9). ``tt`` gives 0.050% and 0.056%,
  ``ss_cold`` 0.028% in both, and the duty agrees within 0.00045 at every
  corner.
- The down diode sits at 101 mV (3.4 Ut) at ``ff_hot``, and its drain is
  held at ``vdd/2``, 31 mV and 44 mV from the trip point at ``ss_cold`` and
  ``ff_hot`` (``down_mirror``). Neither mirror rule holds there, and the
  copy error measured is -0.76% and +0.85% of ``Idown`` (design notes,
  section 3.21). The split amplifier pair moves the down drain a further
  9.7 mV at ``ff_hot``, -0.2% of ``Idown`` (design notes, section 3.22).
  Every held frequency and offset row is met with these errors in the
  circuit.
- Transients of the whole macro still stop now and then at an edge of
  ``y`` with a timestep too small in the kit's MOS models. The ``[spice]
  options`` of the configuration make the stops rare, and the ``trim`` and
  ``model`` testbenches rerun a stopped record with a shorter largest step
  (design notes, sections 2.6 and 4.1). The cause is not resolved. No
  record was rerun in the ``model``, ``readout`` or ``trim`` testbenches of
  the run of 8bffae0.
