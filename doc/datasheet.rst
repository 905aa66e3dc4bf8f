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
(0.55 V to 0.65 V) over 0 C to 70 C and draws 112.9 nW at typical.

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
reference current ``iref`` 10 nA, sunk          source with 1 GOhm and 1 pF
input common mode          0.1 V                100 kOhm and 1 pF at each pin
differential input         +-10 mV full scale   DC inputs and a 10 Hz tone
trim pins                  static levels        driven through 1 kOhm
load on ``y``              one ``sg13g2_buf_1`` with 20 fF of wire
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
figure, where that figure lies and what it was simulated on. The view
"macro, core extracted" is the whole macro with ``asdm_ota`` and
``asdm_bias`` from their schematic netlists and the oscillator core
``asdm_osc`` from its capacitance-only extraction. The run column names the
command, both from the clean-clone ``.ci/run`` of commit 930e173: ``asdm``
is ``signoff run signoff/asdm.toml`` and ``asdm_osc`` is ``signoff run
signoff/asdm_osc.toml``. The model rows come from the ``model`` testbench
of the first. Mismatch rows hold 10 samples at each of the four supply and
temperature extremes of ``tt``. Every row is met, and both runs end with
``SIGNOFF PASS``.

=========================== ================== ============== ========================== ===================== ============
Row                         Limit              Worst          Where                      Simulated on          Run
=========================== ================== ============== ========================== ===================== ============
``function_tt``             0.2 to 0.8         0.487          tt                         macro, core extracted ``asdm``
``function``                0.2 to 0.8         0.401          ff_hot                     macro, core extracted ``asdm``
``startup``                 at most 200 us     49.8 us        ss_cold                    macro, core extracted ``asdm``
``freq_trimmed``            47.5 to 52.5 kHz   48.88 kHz      ss_cold                    macro, core extracted ``asdm``
``freq_held``               42.5 to 57.5 kHz   54.45 kHz      tt, 0.55 V, 70 C           macro, core extracted ``asdm``
``freq_trimmed_mismatch``   47.5 to 52.5 kHz   48.71 kHz      tt, 0.55 V, 0 C, sample 8  macro, core extracted ``asdm``
``freq_held_mismatch``      42.5 to 57.5 kHz   54.42 kHz      tt, 0.55 V, 70 C, sample 1 macro, core extracted ``asdm``
``offset_trimmed``          +-1 mV             -0.071 mV      tt                         macro, core extracted ``asdm``
``offset_trimmed_mismatch`` +-1 mV             -0.239 mV      tt, 0.55 V, 0 C, sample 2  macro, core extracted ``asdm``
``offset_held``             +-3 mV             0.422 mV       ss_cold, 0.55 V, 0 C       macro, core extracted ``asdm``
``offset_held_mismatch``    +-3 mV             -0.534 mV      tt, 0.65 V, 70 C, sample 3 macro, core extracted ``asdm``
``offset_sigma_untrimmed``  reported           0.884 mV sigma tt, 10 samples             macro, core extracted ``asdm``
``duty_slope``              15 to 30 /V        26.83 /V       ss_cold                    macro, core extracted ``asdm``
``psr_step``                +-2 mV             -0.482 mV      ff_hot                     macro, core extracted ``asdm``
``psr_ripple``              +-2 mV             0.024 mV       tt                         macro, core extracted ``asdm``
``psr_ripple_10mhz``        +-2 mV (stretch)   0.058 mV       ff_hot                     macro, core extracted ``asdm``
``power``                   at most 150 nW     112.9 nW       tt                         macro, core extracted ``asdm``
``sndr``                    at least 50 dB     57.90 dB       ff_hot                     model                 ``asdm``
``sndr_54``                 54 dB (stretch)    57.90 dB       ff_hot                     model                 ``asdm``
``model_agreement``         at most 0.01       0.0042         ss_cold                    model against macro,  ``asdm``
                                                                                         core extracted
``hysteresis_step``         0.11875 to 0.13125 0.1198         ff_hot                     core alone, extracted ``asdm_osc``
=========================== ================== ============== ========================== ===================== ============

The ranges behind the worst figures are listed below.

=========================== ==========================================
Row                         Range over the corners and extremes
=========================== ==========================================
``function``                0.401 (ff_hot) to 0.537 (ss_cold)
``startup``                 9.3 us (ff_hot) to 49.8 us (ss_cold)
``freq_trimmed``            48.88 kHz (ss_cold) to 49.92 kHz (tt)
``freq_held``               45.95 kHz (ss_cold, 0.55 V, 0 C) to
                            54.45 kHz (tt, 0.55 V, 70 C)
``freq_trimmed_mismatch``   48.71 kHz to 50.00 kHz
``freq_held_mismatch``      45.93 kHz to 54.42 kHz
``offset_trimmed``          -0.071 mV (tt) to 0.053 mV (ss_cold)
``offset_held``             -0.265 mV to 0.422 mV
``offset_held_mismatch``    -0.534 mV to 0.477 mV
``duty_slope``              20.07 /V (ff_hot) to 26.83 /V (ss_cold)
``psr_step``                -0.482 mV to -0.321 mV
``sndr``                    57.90 dB (ff_hot) to 58.78 dB (ss_cold)
``model_agreement``         0.0011 (tt) to 0.0042 (ss_cold)
``hysteresis_step``         0.1198 (ff_hot) to 0.1254 (ss_cold)
=========================== ==========================================

The SNDR is taken from the model's output with an estimate of the in-band
noise added as power. ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise of this clocked circuit is an
estimate from ``.noise`` of the OTA, the bias block and the sources
(section 10).

The table of that sign-off labels every row of the macro "met on the
schematic", although the run simulated the oscillator core from its
extraction and, as its notes state, only ``asdm_ota`` and ``asdm_bias``
from their netlists.

4.2 Stretch rows of the project
-------------------------------

The configuration ``signoff/asdm.toml`` adds the stretch rows below, which
hold the budgets of the blocks and gate nothing. Their figures are from the
same ``signoff run signoff/asdm.toml``.

=========================== ======================= ============= ========================= ==========================
Row                         Limit                   Worst         Where                     Simulated on
=========================== ======================= ============= ========================= ==========================
``osc_trip_current``        at least 0.5 at ss_cold 0.584         ss_cold                   oscillator, core extracted
``osc_p_margin``            at least 0.12 V         0.167 V       ss_cold                   oscillator, core extracted
``ota_gm``                  370 to 730 nS           652.5 nS      ss_cold                   OTA, schematic
``ota_noise``               at most 8 uVrms         7.72 uVrms    ff_hot                    OTA, schematic
``bias_ic_ratio``           2.367 to 2.513          2.415         ss_cold                   bias block, schematic
``bias_ic_drift``           -3% to +2.5%            +0.56%        ff_hot, 0.55 V, 70 C      bias block, schematic
``bias_bal_step``           at least 0.27 nA        0.546 nA      ss_cold                   bias block, schematic
``bias_freq_step``          at least 1.56%          2.92%         ff_hot                    bias block, schematic
``trim_freq_code``          2 to 13                 12            ss_cold                   macro, core extracted
``trim_freq_code_mismatch`` 2 to 13                 5             tt, 0.55 V, 0 C, sample 8 macro, core extracted
=========================== ======================= ============= ========================= ==========================

Every stretch row is met. ``Ic/Im`` drifts from -0.11% (``ss_cold``,
0.55 V, 0 C) to +0.56% (``ff_hot``, 0.55 V, 70 C) over the extremes.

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
   (``make plots``, ``signoff sim signoff/asdm.toml waveform --corner tt``),
   macro with the core extracted.

6. Circuit
==========

Every transistor is an ``sg13_lv`` device, whose model cards state a valid
range of L from 0.13 um to 10 um and of W from 0.15 um to 10 um. Widths
above 10 um are split into fingers of at most 10 um, and long gates stay
single gates. 102 of the macro's 178 transistors are longer than 10 um,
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

======================== ================ ===================================================
Devices                  Size             Role
======================== ================ ===================================================
8 tail units             PMOS 5u/20u      two tails on ``bias_tail``, 100 um2 a unit for
                                          flicker noise
10 input units           PMOS 10u/20u     doublet, 4:1 each pair, wells at ``vdd``
8 loads and mirrors      NMOS 0.8u/150u   diode loads and ``B = 3`` copies, 120 um2 a unit
2 output mirror devices  PMOS 30u/30u     1:1 mirror into ``p``, 900 um2 a device for
                                          flicker noise
======================== ================ ===================================================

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
diode, whose drain an amplifier holds at half the supply (section 13). A
start-up pulse pulls every line toward its level and is off once ``start``
has fallen to ``vss``.

The code steps fitted by ``make model-params`` from operating points of the
bias block, with the source copies held at the mean level of ``p`` in
their phase, are listed below. The FREQ step is ``1/(freq_offset + 6)`` of
the currents at code 6.

=============================================== ========= ========= =========
Step                                            tt        ss_cold   ff_hot
=============================================== ========= ========= =========
BAL step of ``Idown - Iup``, nA                 0.558     0.548     0.556
FREQ step of ``Iup + Idown``, % at code 6       3.01      3.01      2.89
=============================================== ========= ========= =========

6.4 Block figures
-----------------

The figures of the blocks alone are listed below. The OTA rows are from the
``ota`` testbench of the same ``signoff run signoff/asdm.toml`` on the
schematic. The oscillator rows are from the oscillator testbench of ``make
blocks`` on the schematic, fed from ideal testbench bias at 12.2 nA.

=============================================== ========= ========= =========
Figure                                          tt        ss_cold   ff_hot
=============================================== ========= ========= =========
oscillator frequency at 12.2 nA, kHz            49.9      43.3      53.8
loop delay ``4*tau``, % of the period           4.3       15.4      1.9
first stage at its trip point, nA               70.9      6.87      288
first stage, average, nA                        37.1      3.14      183
trip point, V                                   0.293     0.244     0.369
OTA ``Gm``, nS                                  599       652       502
OTA in-band noise, 0.5 Hz to 30 Hz, uVrms       7.10      6.80      7.72
OTA third harmonic at 10 mV peak, dBc           -88.4     -91.1     -83.9
OTA ``Gm*rout``                                 128       131       115
=============================================== ========= ========= =========

7. Drawn core
=============

The oscillator core is drawn by the Magic script ``layout/asdm_osc.tcl``
(``make layout``) and measures 101.4 um by 167.3 um (16961 um2). The
capacitor array is an eight by eight grid with ``C3`` in the centre, ``C1``
and ``C2`` interleaved around it on a common centroid and a ring of dummy
units tied to ``vss``. ``p`` is the top plate of every unit and runs on
TopMetal1. The source rows carry dummies at their ends, and the inverter
chains and switches sit below the array with ``a1`` on one short track.

.. figure:: asdm_osc_layout.png
   :width: 60%

   The drawn core, from the GDS of ``make layout`` by ``make
   layout-plot``.

``signoff run signoff/asdm_osc.toml`` gives no error in the kit's KLayout
DRC deck, an LVS match in netgen (58 devices, 6 ports) and the row
``hysteresis_step`` met on the extracted core. Its step ratio is 0.1232 at
``tt``, 0.1254 at ``ss_cold`` and 0.1198 at ``ff_hot``, against 0.11875 to
0.13125. The extraction adds 61 fF at ``p``, 4.6 fF at ``a1`` and 18 fF at
``a2``. Every row of the macro in section 4 simulates this extracted core.

8. Production trim
==================

The trim runs at 0.6 V and 27 C with both inputs shorted at 0.1 V, and
counts the period and the high time of ``y``. FREQ is set first, by
successive approximation of the offset-free frequency
``(1/T_low + 1/T_high)/4``, so that the untrimmed offset cannot bias it.
The nearer of the last code and the next one up is kept. BAL is then set
by successive approximation of the duty toward 0.5, again keeping the
nearer of two codes. The search needs 9 to 12 measurements.
``tcl/trim.tcl`` holds the search, and ``benches/trim.tcl`` drives it
against ngspice.

The target is 49.3 kHz, not 50 kHz. The step ``H`` is proportional to
``vdd``, so the frequency with the trim held rises by about 9.1% at 0.55 V
and falls by about 7.7% at 0.65 V. From 49.3 kHz these give 53.8 kHz and
45.5 kHz, which sit equally far inside 57.5 kHz and 42.5 kHz in ratio, and
leave the drift of the currents and of the loop delay the same room on
either side.

The trim of the same ``signoff run signoff/asdm.toml`` chose FREQ 7 at
``tt``, 12 at ``ss_cold`` and 3 at ``ff_hot`` with BAL 15 at each, and 5 to
8 over the mismatch samples, and left the offset within -0.071 mV to
0.053 mV at the corners. The figure below shows the frequency at zero input with that trim
held.

.. figure:: freq_held.png
   :width: 80%

   Frequency at zero input with the trim from 0.6 V and 27 C held, rows
   ``freq_held`` and ``freq_trimmed`` of ``signoff run signoff/asdm.toml``
   in the clean-clone ``.ci/run`` of commit 930e173 (``trim`` testbench, macro with the core extracted),
   drawn by ``make datasheet-plots``.

The highest held frequency is at ``tt``, 0.55 V and 70 C, and the lowest at
``ss_cold``, 0.55 V and 0 C, where the loop delay at cold outweighs the
``1/vdd`` rise.

9. Power
========

The macro draws 112.9 nW at ``tt``, 0.6 V, zero input, with the reference
current counted at ``vdd`` (row ``power``, 188.2 nA). The macro's own
transient does not split its supply current, so the branches below are
taken from the block testbenches at ``tt``, and the last line is the
difference from the total.

============================================== ======== ======== ==============================================
Branch                                         Current  Power    Source
============================================== ======== ======== ==============================================
reference ``iref``                             10.3 nA  6.2 nW   ``bias`` testbench of the sign-off
bias block                                     22.4 nA  13.4 nW  ``bias`` testbench of the sign-off
OTA                                            79.2 nA  47.5 nW  ``ota`` testbench of the sign-off
charge source ``Iup``, always drawn            12.5 nA  7.5 nW   ``bias`` testbench of the sign-off
discharge source ``Idown``, while ``y`` is low 6.4 nA   3.9 nW   12.6 nA times ``1 - D`` (0.51)
first stage of ``inv1``, average               37.1 nA  22.3 nW  oscillator testbench of ``make blocks``
chains, ``C3`` kicks, ``y`` load, leakage      20.3 nA  12.2 nW  difference from the total
total                                          188.2 nA 112.9 nW row ``power``
============================================== ======== ======== ==============================================

10. Noise and SNDR
==================

The in-band noise is taken from ``.noise`` over 0.5 Hz to 30 Hz. The OTA
alone (``ota`` testbench) gives 7.10, 6.80 and 7.72 uVrms at ``tt``,
``ss_cold`` and ``ff_hot``. The ``model`` testbench runs ``.noise`` on the
OTA, the bias block and copies of the charge and discharge units together,
with their outputs held at levels of ``p``. It refers the noise of
``Iup - Idown`` to the input beside the OTA's own and gives 8.18, 7.89 and
8.94 uVrms. This is the figure that the SNDR uses.

The SNDR is measured on the model with a 10 Hz, 20 mVpp input at the codes
that the production trim chose on the model. The model's ``y`` is averaged
over 2000 frames of 1 ms, a 10 Hz sine is fitted, and the residue from
0.5 Hz to 30 Hz (the 30 Hz bin included) is the model's own error. The
``.noise`` estimate, referred to the duty by the tone's own gain, is added
to it as power. The results are listed below.

=============================================== ========= ========= =========
Figure (``model`` testbench)                    tt        ss_cold   ff_hot
=============================================== ========= ========= =========
codes of the trim on the model, FREQ and BAL    7, 15     14, 14    4, 15
in-band noise from ``.noise``, uVrms            8.18      7.89      8.94
SNDR of the model alone, dB                     72.74     71.10     76.38
SNDR with the noise estimate, dB                58.57     58.78     57.90
=============================================== ========= ========= =========

The noise estimate dominates at every corner. The model's trim runs at each
corner's own supply and temperature, so its codes differ from those of the
production trim in section 8, which runs at 0.6 V and 27 C.

.. figure:: model_spectrum.png
   :width: 80%

   Spectrum of the model's frame averages at ``ff_hot``, the corner of the
   lowest SNDR, relative to the 10 Hz tone, from the ``model`` testbench
   of ``signoff run signoff/asdm.toml`` in the clean-clone ``.ci/run`` of
   commit 930e173 (``tone/frames.txt``), drawn by ``make datasheet-plots``. The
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
block runs in ngspice, with the oscillator core extracted and the OTA and
the bias block from their schematics.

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

The largest fit residues are 0.014% of ``Iup + Idown`` for the sources,
0.0034% of full-scale current for the OTA, and 0.61%, 3.35% and 1.01% of
``Q`` for the charge at ``tt``, ``ss_cold`` and ``ff_hot``.

11.3 Parameters
---------------

The parameters written by ``make model-params`` (``model/asdm_tt.par``,
``model/asdm_ss_cold.par``, ``model/asdm_ff_hot.par``) are listed below.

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

The ``model`` testbench runs the whole macro, core extracted, at six DC
points, -10, 0 and +10 mV at FREQ 6, BAL 16 and at FREQ 13, BAL 6, each a
record of one cycle, and the model at the same points. In the sign-off of
commit 930e173 the largest duty difference is 0.0011 at ``tt`` and 0.0042
at ``ss_cold`` (FREQ 6, BAL 16, +10 mV), and 0.0040 at ``ff_hot`` (FREQ 13,
BAL 6, zero input), against 0.01. The frequency, which no row holds,
differs from the transistors' by at most -0.46% at ``tt``, +5.9% at
``ss_cold`` (FREQ 13, BAL 6, +10 mV) and -1.1% at ``ff_hot``. The model's
duty slope at FREQ 6, BAL 16 is 24.32, 26.65 and 20.16 /V, against the
``duty_slope`` row's 24.35, 26.83 and 20.07 /V.

.. figure:: model_duty.png
   :width: 80%

   Duty against input, model curves at FREQ 6, BAL 16 and transistor
   points (macro, core extracted) from the same ``model`` testbench at
   ``tt``, ``ss_cold`` and ``ff_hot``, drawn by ``make datasheet-plots``.

.. figure:: model_freq.png
   :width: 80%

   Frequency against input from the same runs.

12. Verification
================

12.1 Testbenches
----------------

Every testbench is a plain ngspice deck except the trim and the model,
which are command testbenches. Inputs are driven through 100 kOhm with
1 pF at each pin, ``iref`` by a 10 nA source with 1 GOhm across it and
1 pF, trim pins through 1 kOhm, and ``y`` drives ``sg13g2_buf_1`` with
20 fF of wire. Each inter-block net of the top cell carries 10 fF for the
wiring between blocks, which is not drawn, and every net 1 fF
(``cshunt``). Each DC input is its own transient from its own operating
point, with ``p`` set beside the trip point, and ends at the second rising
edge of ``y``, one whole cycle after the first. The testbenches are listed
below.

========================================== =======================================================================
Testbench                                  What it runs
========================================== =======================================================================
``modulate``, ``slope``                    DC inputs of -10, 0 and +10 mV, one cycle each
``startup``                                supply ramp over 10 us, every node from 0 V, to the third edge of ``y``
``psr_step``                               slope records, then 0.55 V to 0.65 V at 300 us and back at 600 us
``psr_ripple``, ``psr_ripple_10mhz``       slope records, then 20 mVpp square ripple with 1 ns edges
``power``                                  zero input, 8 cycles after one, supply current with ``iref``
``trim``                                   the production trim, then the held codes at the run's supply and
                                           temperature
``model``                                  block runs, fit, transistor and model DC points, the trim and the
                                           tone on the model
``osc``, ``ota``, ``bias``, ``bias_codes`` the blocks alone, printed as stretch rows
``osc`` (core configuration)               the drawn core fed from testbench mirrors, step of ``p`` at each kick
========================================== =======================================================================

``make crossings`` runs the blocks, the macro and the drawn core at four
crossings of the ranges (slow and cold at high supply, fast and hot at low
supply, and passives against transistors), ``make blocks`` the oscillator's
first-stage terms on the schematic, and ``make records`` records of one
cycle against records of four. No block stopped working at a crossing, and
every row that these testbenches feed holds there. Their figures are in the
design notes (sections 4.5 and 6).

12.2 Runs and CPU time
----------------------

CI runs ``make test``, which netlists, draws the core, runs the Tcl tests
(147 passed, 0 failed) and then ``signoff run`` on both configurations.
The clean-clone ``.ci/run`` of commit 930e173 took 85.3 CPU minutes
(5077 s user and 38 s system time of ``/usr/bin/time``) and 13 min 1 s on
8 cores, and both configurations ended with ``SIGNOFF PASS``. Its sign-off
of the macro is split by testbench below, each figure the wall time of
that testbench's single-thread runs added up. The CPU of one commit varies
by up to 15% between runs on this machine. The clean-clone run of commit
08eefb0, which adds a model test and documents, gave the same figure for
every row in 79.1 CPU minutes and 11 min 40 s, with 148 Tcl tests passed,
and that of commit 7cab253 gave them again in 84.4 CPU minutes and
12 min 29 s.

================================================ ==== =========
Testbench                                        Runs CPU (min)
================================================ ==== =========
``trim``                                         55   48.1
``psr_ripple_10mhz``                             3    7.8
``psr_step``                                     3    7.2
``psr_ripple``                                   3    5.7
``startup``                                      3    3.7
``model``                                        3    3.1
``bias_codes``                                   3    1.5
``modulate``                                     3    1.0
``slope``                                        3    0.8
``power``                                        1    0.6
``bias``                                         15   0.5
``osc``                                          3    0.3
``ota``                                          3    0.0
fault ``ota_mirror_area`` (``model``)            3    2.8
fault ``ota_tail_width`` (``slope``)             3    0.7
core configuration (DRC, LVS, extraction, fault) 3    about 1
total of the testbenches above                        84.8
================================================ ==== =========

``make model-params``, ``make crossings``, ``make blocks``, ``make
records`` and ``make datasheet-plots`` run outside CI.

12.3 Planted faults
-------------------

The faults below are applied to a copy by the sign-off and must fail the
named check.

==================== =================================================== ==============
Fault                Slip                                                Must fail
==================== =================================================== ==============
``ota_tail_width``   OTA tail units left 2.5 um wide at the 20 um length ``duty_slope``
``ota_mirror_area``  OTA output mirror drawn 3u/3u in place of 30u/30u   ``sndr``
``c3_lost_in_array`` the array map reads the ``C3`` units as ``C1``      LVS
==================== =================================================== ==============

The sign-off of commit 930e173 caught each of them at every corner:
``ota_tail_width`` gave a duty slope of 11.53 to 14.46 /V, ``ota_mirror_area``
an SNDR of 46.09 to 47.19 dB, and ``c3_lost_in_array`` failed LVS.

13. Open items
==============

Every row of the specification is met, but the items below stay open and
stand in ``signoff/pending`` or in the runs above.

- The in-band noise of the OTA, the sources and the bias from ``.noise``
  is 8.18, 7.89 and 8.94 uVrms at ``tt``, ``ss_cold`` and ``ff_hot``,
  above the 8 uVrms budgeted for it. ``sndr`` and its 54 dB stretch row are
  met with it.
- The sign-off's own table marks every row of the macro "met on the
  schematic", the rows on the extracted core and the model rows too. Section
  4.1 gives what each row was simulated on.
- Records of one cycle differ from records of four by 0.104% in frequency
  at ``ff_hot`` and +10 mV, against an aim of 0.1% (``make records``,
  design notes, section 4.8). ``tt`` gives 0.050% and ``ss_cold`` 0.026%,
  and the duty agrees within 0.00033 at every corner.
- The down diode sits at 101 mV (3.4 Ut) at ``ff_hot``, and its drain is
  held at ``vdd/2``, 31 mV and 44 mV from the trip point at ``ss_cold`` and
  ``ff_hot``. Neither mirror rule holds there, and the copy error measured
  is -0.76% and +0.85% of ``Idown`` (design notes, section 3.21). Every
  held frequency and offset row is met with this error in the circuit.
- Transients of the whole macro still stop now and then at an edge of
  ``y`` with a timestep too small in the kit's MOS models. The ``[spice]
  options`` of the configuration make the stops rare, and the ``trim`` and
  ``model`` testbenches rerun a stopped record with a shorter largest step
  (design notes, sections 2.6 and 4.1). The cause is not resolved.
