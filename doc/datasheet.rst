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
in ``sg13_lv`` MOS and ``cap_cmim`` of IHP SG13G2 and runs from 0.6 V
(0.55 V to 0.65 V) over 0 C to 70 C.

A weak-inversion symmetrical OTA (``asdm_ota``) injects ``i = Gm*vin`` into
the node ``p`` of a relaxation oscillator (``asdm_osc``). The oscillator is
the hysteretic element. Its capacitor array holds ``C1`` (13 units, ``p`` to
``vdd``), ``C2`` (13 units, ``p`` to ``vss``) and ``C3`` (4 units, ``p`` to
the output of the even inverter chain ``inv1``), each unit a 5.7 um square
``cap_cmim`` of about 50 fF. When ``p`` crosses the trip point of ``inv1``,
the bottom plate of ``C3`` moves by ``vdd`` and ``p`` steps by
``H = C3*vdd/(C1+C2+C3+Cp) = vdd/8``, with ``Cp`` (about 1.5 units) the
gate and wiring capacitance at ``p``, so the loop needs no comparator bias. The
even chain ``inv2`` drives ``y``, which steers the charge current ``Iup``
into ``p`` while low and the discharge current ``Idown`` out of ``p`` while
high. A current DAC (``asdm_bias``) forms every current from the reference
``iref`` under the FREQ and BAL codes.

2. Ports
========

The ports of the top cell ``asdm`` are listed below, in the order of the
SPICE subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 0.6 V nominal, 0.55 V to 0.65 V
   * - ``inp``, ``inn``
     - input
     - 0.1 V common mode, +-10 mV full scale; ``inp`` up raises the duty
   * - ``iref``
     - input
     - 10 nA sunk into the macro
   * - ``freq3`` to ``freq0``
     - input
     - FREQ code, master current ``Im = (27 + FREQ)/32`` of its reference
   * - ``bal4`` to ``bal0``
     - input
     - BAL code, ``Idown - Iup = (BAL - 16)*0.054*Im``, offset binary
   * - ``y``
     - output
     - duty-cycled line, high during discharge

3. Operation
============

Over one period the kicks of ``C3`` cancel, so the charge that the sources
and the OTA put into ``p`` while ``y`` is low equals what they take out while
``y`` is high. After each crossing ``p`` keeps ramping for the loop delay,
and the next phase recovers that overshoot as well as the step. The
resulting relations are listed below.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Expression
   * - charge per half period
     - ``Q = C3*vdd + (Iup + i)*tau_up + (Idown - i)*tau_down``
   * - charge and discharge phases
     - ``T_low = Q/(Iup + i)``, ``T_high = Q/(Idown - i)``
   * - duty cycle
     - ``D = (Iup + i)/(Iup + Idown)`` for any delay
   * - offset
     - ``vos = (Idown - Iup)/(2*Gm) - Ileak/Gm``
   * - offset-free frequency
     - ``(1/T_low + 1/T_high)/4 = (Iup + Idown)/(4*Q)``
   * - duty slope
     - ``S = Gm/(Iup + Idown)``

The figure below shows ``p``, the bottom plate of ``C3``, ``y`` and the
drains of the two sources at zero input, from the ``waveform`` testbench at
``tt`` (``make plots``). The up source's PMOS steering switch holds its
drain near 0.34 V in both phases, and the down source's drain follows ``p``
while it discharges and rests on its dump node at 0.24 V otherwise.

.. image:: waveform_tt.png
   :width: 90%

The loop delay moves only the frequency. Every current derives from ``Im``,
so FREQ moves ``Gm`` and ``Iup + Idown`` together and leaves the slope
unchanged. BAL legs are steered between the charge and discharge branches,
so BAL moves ``Idown - Iup`` and leaves the sum fixed. The BAL step is
0.5 mV of input offset.

4. Circuit
==========

4.1 Transconductor
------------------

The OTA has a PMOS multi-tanh doublet input, two pairs with their own tails
and input devices in the ratio 4:1, crossed, over NMOS diode loads mirrored
by 3 to the output. Its main devices are listed below. Every unit is its own
instance, so that mismatch is drawn per device.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Role
   * - 8 tail units
     - PMOS 5u/20u
     - two tails, gates on ``bias_tail``, 100 um2 a unit for flicker noise
   * - 10 input units
     - PMOS 10u/20u
     - doublet, 4:1 each pair, wells at ``vdd``, 200 um2 a unit
   * - 8 loads and mirrors
     - NMOS 0.8u/150u
     - diode loads and ``B = 3`` copies, 120 um2 a unit
   * - 2 output mirror devices
     - PMOS 30u/30u
     - 1:1 PMOS mirror into ``p``, 900 um2 a device for flicker noise

4.2 Oscillator
--------------

The oscillator's devices are listed below.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Role
   * - 30 capacitor units
     - ``cap_cmim`` 5.7u x 5.7u
     - ``C1`` 13, ``C2`` 13, ``C3`` 4
   * - first stage
     - PMOS 2.5u/1u over NMOS 0.4u/12u
     - ratioed inverter, at least ``Ic/2`` at its trip point at ``ss_cold``
   * - second stage
     - PMOS 0.3u/0.2u over NMOS 0.15u/0.4u
     - low thresholds, so ``a2`` moves before ``a1`` reaches a rail
   * - chain stages
     - minimum to 2u/0.13u
     - drive ``C3`` (``kick``), ``yb`` and ``y``
   * - 4 up units
     - PMOS 2.5u/10u
     - charge source ``Iup``, gates on ``bias_up``
   * - 4 down units
     - NMOS 0.3u/40u
     - discharge source ``Idown``, gates on ``bias_down``
   * - steering switches
     - PMOS 0.5u/0.5u, NMOS 0.3u/0.5u
     - each source to ``p`` or to its dump node
   * - dump diodes
     - PMOS 0.5u/5u, three NMOS 0.15u/15u
     - hold the dump node near ``p``

4.3 Bias and trim DAC
---------------------

The reference current enters a stack of six NMOS diodes, whose quarter
copy drives a PMOS reference line of 32 fingers. PMOS FREQ legs (27
fingers fixed plus binary legs of 1 to 8 fingers) steer into the master
line or to ``vss``, so one code moves ``Im`` by 1/32 of the reference.
``bias_tail`` carries ``Im/4`` in one tail unit. A BAL reference built of
the same fingers sets the BAL legs, which PMOS switches steer between the
down branch and the fold branch of the up side. Every diode on the path to
``Iup`` and ``Idown`` sits at 4 Ut or more at ``ff_hot``, except the down
diode, whose drain an amplifier holds at half the supply. The trip point of
the first stage, about which ``p`` swings, lies 31 mV below and 44 mV above
half the supply at ``ss_cold`` and ``ff_hot``, which leaves a copy error
under 1% in ``Idown``. A start-up pulse pulls every line toward its level and is off once
``start`` has fallen to ``vss``. The bias block draws 21.6 nA at ``tt``.

4.4 Drawn core
--------------

The oscillator core is drawn by the Magic script ``layout/asdm_osc.tcl``
(``make layout``) and measures 101.4 um by 167.3 um (16961 um2). The
capacitor array is an eight by eight grid with ``C3`` in the centre, ``C1``
and ``C2`` interleaved around it and a ring of dummy units tied to ``vss``.
``p`` is the top plate of every unit and runs on TopMetal1. The source rows
carry dummies at their ends, and the inverter chains and switches sit below
the array with ``a1`` on one short track. The figure below is drawn from the
built GDS by ``make layout-plot``.

.. image:: asdm_osc_layout.png
   :width: 60%

The core passes the kit's KLayout DRC deck with no error and matches its
schematic in netgen, and the extracted core holds the hysteresis step at
every corner (``signoff run signoff/asdm_osc.toml``). The extracted wiring
adds 61 fF at ``p``, 4.6 fF at ``a1`` and 18 fF at ``a2``.

5. Performance
==============

The rows of the specification and their worst values are given in the
results table of the ``README``, from the full sign-off. The block figures
below come from the ``ota``, ``bias`` and ``bias_codes`` testbenches of
``signoff sim signoff/asdm.toml`` and from the oscillator testbench of
``make blocks`` on the schematic, at the three corners, each block driven
from ideal testbench bias.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - oscillator frequency at 12.2 nA, kHz
     - 49.9
     - 43.3
     - 53.8
   * - loop delay ``4*tau``, % of the period
     - 4.3
     - 15.4
     - 1.9
   * - first stage at its trip point, nA
     - 70.9
     - 6.87
     - 288
   * - first stage, average, nA
     - 37.1
     - 3.14
     - 183
   * - trip point, V
     - 0.293
     - 0.244
     - 0.369
   * - OTA ``Gm``, nS
     - 599
     - 652
     - 502
   * - OTA in-band noise, 0.5 Hz to 30 Hz, uVrms
     - 7.10
     - 6.80
     - 7.72
   * - OTA third harmonic at 10 mV peak, dBc
     - -88.4
     - -91.1
     - -83.9
   * - OTA ``Gm*rout``
     - 128
     - 131
     - 115
   * - bias ``(Iup + Idown)/(2*Im)``
     - 1.215
     - 1.208
     - 1.225
   * - BAL step, nA
     - 0.556
     - 0.548
     - 0.552
   * - FREQ step, % of ``Im``
     - 3.02
     - 3.02
     - 2.95

6. Production trim
==================

The trim runs at 0.6 V and 27 C with both inputs shorted at 0.1 V, and
counts the period and the high time of ``y``. FREQ is set first, by
successive approximation of the offset-free frequency
``(1/T_low + 1/T_high)/4`` toward 49.3 kHz, so that the untrimmed offset
cannot bias it. The target sits below 50 kHz so that the ``1/vdd`` term of
the held frequency spreads equally toward both ends of the 42.5 kHz to
57.5 kHz range. The nearer of the last code and the next one up is kept.
BAL is then set by successive approximation of the duty toward 0.5, again
keeping the nearer of two codes. The search needs 9 to 12 measurements.
``tcl/trim.tcl`` holds the search, and ``benches/trim.tcl`` drives it
against ngspice, with every record of a trim point in one ngspice session.

7. Verification
===============

Every testbench is a plain ngspice deck, except the trim, which is a command
bench. Inputs are driven through 100 kOhm with 1 pF at each pin, ``iref``
by a 10 nA source with 1 GOhm across it and 1 pF, trim pins through
1 kOhm, and ``y`` drives ``sg13g2_buf_1`` with 20 fF of wire. The core is
simulated from its capacitance-only extraction. Each inter-block net of the
top cell carries 10 fF for the wiring between blocks, which is not drawn,
and every net 1 fF (``cshunt``). Each DC input is its own transient from its
own operating point, with ``p`` set beside the trip point, and ends at the
second rising edge of ``y``, one whole cycle after the first. The
testbenches are listed below.

.. list-table::
   :header-rows: 1

   * - Testbench
     - What it runs
   * - ``modulate``, ``slope``
     - DC inputs of -10, 0 and +10 mV, one cycle each
   * - ``startup``
     - supply ramp over 10 us, every node from 0 V, to the third edge of ``y``
   * - ``psr_step``
     - slope records, then 0.55 V to 0.65 V at 300 us and back at 600 us
   * - ``psr_ripple``, ``psr_ripple_10mhz``
     - slope records, then 20 mVpp square ripple with 1 ns edges
   * - ``power``
     - zero input, 8 cycles after one, supply current with ``iref``
   * - ``trim``
     - the production trim, then the held codes at the run's supply and
       temperature
   * - ``osc``, ``ota``, ``bias``, ``bias_codes``
     - the blocks alone, printed as stretch rows
   * - ``osc`` (core configuration)
     - the drawn core fed from testbench mirrors, step of ``p`` at each kick

The ``osc`` testbench runs the extracted core and a second copy whose
sources are off and whose ``p`` follows a slow ramp, so the first stage's
current at its trip point is that copy's supply current. The first stage's
average current in the oscillating copy is a device current, which exists
only in the schematic netlist, so ``make blocks`` runs that testbench
(``osc_devices``) on the schematic outside the sign-off. ``make crossings`` runs the blocks, the
macro and the drawn core at the crossings of the ranges, and ``make
records`` compares records of one cycle with records of four. Their
results are in the design notes. The CPU time of the sign-off is given in
the README.

8. Open items
=============

Every row not yet met and every part not yet built is listed with its reason
in ``signoff/pending``. The design failures met so far, with their causes
and fixes, are in ``doc/design_notes.rst``.
