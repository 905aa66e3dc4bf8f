.. ===========================================================================
.. design_notes.rst  design failures met, with cause and fix
.. ===========================================================================

==============================
Design notes of the ASDM macro
==============================

Each failure met while designing is kept here with its cause and its fix.
Open items say so and stand in ``signoff/pending``.

1. Transconductor
=================

1.1 Input pair out of saturation at ff_hot
------------------------------------------

With the bulk of each input device tied to its pair's source, the tail node
sat only 66 mV above the long NMOS loads at ``ff_hot``. The input devices left
saturation and Gm fell to 350 to 445 nS. The input wells are now tied to
``vdd``. Body effect raises the tail node by about 60 mV at ``ff_hot`` and
costs 20 mV of tail headroom at ``ss_cold``, which still leaves 120 mV.

1.2 Low output resistance
-------------------------

The first NMOS sinks (3u/40u, weak inversion) gave Gm*rout of only 50,
because drain-induced barrier lowering dominated their output conductance.
The loads and mirrors are now 0.8u/150u at the same 120 um2. They sit in
moderate inversion with a longer channel, and Gm*rout rose to 123.

1.3 Tail noise does not cancel
------------------------------

Each doublet pair splits 80/20 at zero input, so 60% of each tail's noise
reaches the differential output. The tails contribute about 4.9 uVrms in
band, set by the tail unit geometry. The OTA's in-band noise is 13 uVrms
at ``tt`` against a 6 uVrms share, with the PMOS output mirror the largest
term (about 9 uVrms). This is open. The 50 dB SNDR row still has room, and
a larger output mirror is the first step.

1.4 Systematic offset at the corners
------------------------------------

The PMOS diode of the output mirror sits at ``vdd - Vsg``, which moves with
the corner, while the output is held near ``vdd/2``. About 0.1 V of
difference through Gm*rout of 120 gives 0.8 mV at ``ss_cold`` and
``ff_hot``. The BAL trim removes it at the trim point.

2. Oscillator
=============

2.1 Loop delay set by the first stage
-------------------------------------

The node ``p`` ramps at only 7.6 mV/us, so the first stage's output ``a1``
follows ``p`` with the lag of its own node, about ``C*ro``, which grows as
its current falls. Cutting the load of the first stage to a minimum second
stage took ``tt`` from 400/500 ns to 235/295 ns. The waveform of ``a1`` at
``ss_cold`` shows the rest: the first stage carries about 0.5 nA near its
trip point, ``a1`` needs 2.5 us to cross while ``p`` climbs 20 mV, and the
second stage flips only once ``a1`` is near 0.1 V. The loop delay is 7.2% of
the period at ``tt`` against 3%, and 28% at ``ss_cold`` against 6%.

Two changes were simulated in the block testbench at the three corners and
not adopted. A first stage with channels three times shorter (0.35 um and
1 um) raised its current at ``tt`` from 11 to 17 nA and cut the delay there
from 7.2% to 5.2%, but left ``ss_cold`` at 27%, and drew 160 nA at
``ff_hot``. A second stage with its threshold near ``vdd/2`` (a wider PMOS
over four stacked minimum NMOS) lengthened the falling crossing, and the
delay rose to 9% at ``tt`` and 32% at ``ss_cold``.

This is open. A first stage whose current follows the charge current while
its trip point stays a ratio of the supply is needed, for example an inverter
on regulated virtual rails set by a replica. It takes a feedback loop with a
stability row of its own. The delay moves only the frequency, and at the
``ss`` trim point it leaves the trim on its top FREQ code.

2.2 Discharge units run high against their reference
----------------------------------------------------

With the drain at ``p`` (about 0.3 V) the first discharge unit (1u/20u)
carried 9.6% (``tt``) to 31% (``ff_hot``) more current than its
diode-connected reference, whose drain sits at its gate voltage (0.13 V at
``tt``, 62 mV at ``ff_hot``, where the diode is no longer saturated). The
duty at zero input was 0.477 at ``tt``. The unit is now 0.3u/40u, whose
diode sits at 0.18 V (``tt``), 0.10 V (``ff_hot``) and 0.24 V (``ss_cold``),
and a consumer at 0.3 V carries 2.8%, 7.5% and 1.4% more than it. The
measured duty matches the charge-balance value of the unit currents within
0.001 at every corner, so the loop itself is exact.

3. Bias and trim DAC
====================

3.1 FREQ legs on the NMOS reference line
----------------------------------------

At ``ff_hot`` a FREQ finger carrying 0.25 to 1 nA sat at 20 to 55 mV of
gate voltage. The diode's drain voltage then fell below 2 Ut while the legs
sat at 0.3 V, and the master current came out 2.17 times the reference.
The reference now feeds one dense NMOS diode, whose quarter copy drives a
PMOS reference line carrying PMOS FREQ legs.

3.2 BAL fingers on the tail line
--------------------------------

Narrow BAL fingers hung on ``bias_tail`` drifted against the 2.5u/10u tail
unit with the corner, and ``Ic/Im`` ran from 1.24 to 6.2. A separate BAL
reference is now built from the same fingers and fed by a copy of the
master current, so only ratios of equal geometry remain.

3.3 Off-switch leakage in the FREQ legs
---------------------------------------

A plain series switch leaks at zero gate voltage. Each FREQ leg is now
steered either to the master line or to ``vss``, so the switch to the
master line is reverse biased when off.

3.4 Diode drain below the consumer's
------------------------------------

The first down and fold diodes sat at 0.13 V (``tt``) and 68 mV
(``ff_hot``) while their consumers sit at 0.3 V, so the copies ran 4.7% to
11% high, ``Ic/Im`` ended 21% high at ``ff_hot`` and the BAL steps were not
monotonic there. Both diodes are now built of the 0.3u/40u unit, and an NMOS
follower (0.3u/2u, biased by a 0.15u/80u diode, with a 16 um2 capacitor
across it for stability) holds each diode's drain about 0.13 V above its
gate at ``tt``. BAL is now monotonic at every corner. The follower's shift
falls to 0.02 V at ``ff_hot``, so ``Ic/iref`` still runs 25% high there and
moves by up to 19% from the ``ff`` trim point to 0.65 V and 70 C. A shift
that tracks the corner is open.

3.5 Follower on the PMOS diodes
-------------------------------

The same follower on the PMOS reference lines (``pref``, ``pbal``) shifted
them by 0.15 V at ``tt`` and 0.19 V at ``ss_cold``, which left the master
copy stack only 37 to 59 mV at 0.55 V, and ``Im/iref`` fell to 0.58. At
``ff_hot``, where it was needed, the shift was below 0.04 V. It was
removed. The remaining error at ``ff_hot`` comes from those diodes sitting
at 2.7 Ut, and ``Im/iref`` is 13% high there.

3.6 NMOS steering switches starved
----------------------------------

Once the down and fold drains were raised to 0.3 to 0.4 V, NMOS BAL steering
switches had only 0.15 V of gate drive at ``ss_cold``, and ``Ic/Im`` fell to
1.54. The steering switches are PMOS.

3.7 Slow bias start-up
----------------------

The decoupling capacitors tie the PMOS lines to ``vdd``, so they start at
``vdd`` and are pulled down by a few nA along the chain from the reference
to ``bias_up``. The slowest line (``bias_up``, about 0.6 pF slewed by 3 nA)
settles in 107 us at ``tt`` and 138 us at ``ss_cold``. A start-up path that
is off in normal operation is open.

4. Simulation
=============

4.1 Timestep too small at edges of y
------------------------------------

Transients of the whole macro stop now and then at an edge of ``y`` with a
timestep too small, reported on a gate node (``inp``, ``iref_pin``, ``p``,
a trim pin). Newton fails at the same instant with ``itl4=100``, so the
models cannot be solved there, and which run stops moves with any change of
the circuit, the temperature or the step. The oscillator alone with its
bias from the testbench never stopped in twelve 400 us runs. The
transconductor with the oscillator stopped in 4 of 12, and driving ``inp``
straight from a voltage source cleared those. Switching off gate current in
a private copy of the model card changed nothing.

Sets of twelve runs at temperatures from 5 C to 70 C were compared. With
1 fF on every net (``cshunt=1e-15``) and ``trtol=1``, which keeps the step
small into each edge, the start-up testbench stopped in none of twelve and
the transconductor with the oscillator in one of twelve, against four with
``cshunt`` alone. KLU, ``vntol=1e-5``, ``abstol=1e-11``, trapezoidal
integration and 3 fF or 10 fF on every net each stopped one to four of
twelve. The configuration uses ``method=gear reltol=1e-4 cshunt=1e-15
trtol=1``. ngspice runs are deterministic, so a testbench that completes
completes again in CI. The trim runs hundreds of transients, and its ngspice
driver reruns one that stopped so with the largest step cut by 3% and then
15%. It keeps the stopped run's log and counts the reruns in the figure
``trim_reruns``.

4.2 DC records start from their own operating point
---------------------------------------------------

The transconductor's NMOS loads (120 um2 at 10 nA) put a pole near 14 kHz
in its mirror, and after an input step the duty settles with a time
constant of about 20 us. Records that followed one another in one
transient read 0.477 at zero input where the settled value is 0.498. Every
DC record is now its own transient from its own operating point, with ``p``
set beside the trip point, and the duty is steady from the first cycle.

4.3 A 0.5 us step is too coarse
-------------------------------

A 0.5 us largest step moved the frequency by 3 to 6%. The testbenches keep
the 0.1 us step, which agrees with 0.05 us within 0.08% in frequency and
0.0003 in duty.

4.4 Bench title taken for an element
------------------------------------

A block testbench run with a prepended header lost its title line, and a
title starting with a letter was read as an element. The block testbench
titles start with ``*``.
