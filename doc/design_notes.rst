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

The node ``p`` ramps at only 7.6 mV/us and the first stage's output rests
near a rail, so that output integrates ``gm*dp/C`` and needs about 0.2 V of
swing before the second stage trips. The delay is about
``sqrt(2*C*dV/(gm*slope))``. Cutting the load of the first stage to a
minimum second stage took ``tt`` from 400/500 ns to 235/295 ns. The loop
delay is still 5.4% of the period at ``tt`` against 3%, and 22% at
``ss_cold`` against 6%, where the first stage carries 20 times less current.
This is open. A second stage whose threshold follows the state, or a first
stage biased from the master current, is the next step.

2.2 Discharge units run high against their reference
----------------------------------------------------

With the drain at ``p`` (about 0.3 V) the down units carry 9.6% (``tt``) to
31% (``ff_hot``) more current than the diode-connected reference, whose
drain sits at its gate voltage. The duty at zero input is then 0.477 at
``tt``. The measured duty matches the charge-balance value of the unit
currents within 0.001 at every corner, so the loop itself is exact. The
BAL trim absorbs the error at the trim point. A reference diode whose drain
sits at the consumer's voltage is the real fix, and is open.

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

The down and fold diodes sit at 0.13 V (``tt``) and 68 mV (``ff_hot``)
while the consumers sit at 0.3 V, so the copies run 4.7% to 11% high. At
``tt`` this is offset by splitting the fixed legs 32/29. At ``ff_hot``
``Ic/Im`` ends 21% high and the BAL steps are not monotonic (one step is
-0.036 nA). This is open, with the fix of 2.2.

3.5 Slow bias start-up
----------------------

The decoupling capacitors tie the PMOS lines to ``vdd``, so they start at
``vdd`` and are pulled down by a few nA along the chain from the reference
to ``bias_up``. The slowest line settles in 117 us at ``tt`` and 151 us at
``ss_cold``.

4. Simulation
=============

4.1 Timestep too small on high-impedance pins
---------------------------------------------

Transients of the whole macro stopped at random quiet moments with a
timestep too small on ``iref_pin`` or ``inp``, also with ``itl4=100`` and a
shunt resistance on every node. Each of these pins now carries 1 pF of
source and pad capacitance in the testbench fixture, which is what a real
source presents, and the runs complete. A 0.5 us maximum step moved the
frequency by 3 to 6%, so the decks keep the 0.1 us step, which agrees with
0.05 us to 0.08% in frequency.

4.2 Bench title taken for an element
------------------------------------

A block testbench run with a prepended header lost its title line, and a
title starting with a letter was read as an element. The block testbench
titles start with ``*``.
