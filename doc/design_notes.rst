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

1.3 In-band noise above its share
---------------------------------

The first cut gave 12.8 to 14.2 uVrms of input-referred noise from 0.5 Hz
to 30 Hz against 8 uVrms. The ``.noise`` summary of the ``ota`` testbench
at ``tt`` splits it by device group as listed below, almost all of it
flicker noise. Each doublet pair splits 80/20 at zero input, so 60% of each
tail's noise reaches the output.

.. list-table::
   :header-rows: 1

   * - Devices
     - First cut (uVrms)
     - Now (uVrms)
   * - PMOS output mirror
     - 9.4
     - 3.4
   * - tails
     - 6.2
     - 3.4
   * - doublet inputs
     - 5.7
     - 3.5
   * - NMOS loads
     - 3.3
     - 3.3
   * - NMOS copies
     - 2.0
     - 2.0
   * - total
     - 13.2
     - 7.1

The mirror was first moved to a low ``gm/Id``. At 0.55 V its diode's
source-gate voltage then leaves the NMOS copy below it out of saturation,
and at ``tt`` 1u/100u gave 372 nS and 21.9 uVrms, 0.5u/100u 326 nS and
28.4 uVrms, and 2u/50u 579 nS and 10.5 uVrms. Because flicker noise
dominates, every device in the signal path now keeps its W/L and grows in
area instead, which leaves ``Gm`` and every headroom as they were. The
tails are 5u/20u (the ``bias_tail`` diode is the same unit), the inputs
10u/20u and the output mirror 30u/30u. ``signoff sim signoff/asdm.toml
ota`` gives 7.10, 6.80 and 7.72 uVrms and 599, 652 and 502 nS at ``tt``,
``ss_cold`` and ``ff_hot``. The tails without their diode resized gave
5% less ``Gm``.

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

The first stage was resized for this, as described in 2.3.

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

2.3 First stage sized for half the charge current
-------------------------------------------------

The first stage is a ratioed inverter of ``MP1`` (2.5u/1u) and one long
NMOS ``MN1`` (0.4u/12u), which replaces the stack of four 0.15u/3u devices.
Both devices sit near their thresholds at the trip point and move together,
so the trip point stays between 0.44 and 0.57 of ``vdd`` at every corner and
extreme. The stage carries 6.9 nA at its trip point at ``ss_cold``, where
``Ic/2`` is 6.1 nA, and 38.5 nA on average at ``tt``, where its budget is
50 nA. The second stage (``MP2`` 0.3u/0.2u, ``MN2`` 0.15u/0.4u) has lower
thresholds than minimum devices. It carries 0.83 nA at its own trip point at
``ss_cold`` in place of 0.03 nA, so ``a2`` moves before ``a1`` reaches the
rail.

The current of a ratioed inverter at its trip point follows
``(vdd - Vtn - |Vtp|)/(2*n*Ut)`` and falls steeply from ``tt`` to ``ss`` at
0.55 V and 0 C. The sizing is therefore set by the ratio of the stage's
average current at ``tt`` to its current at the trip point at ``ss_cold``.
The first cut had a ratio of 11.4 (10.96 nA against 0.96 nA) and the new
stage has 5.6. Two changes lowered it. One long NMOS has a lower threshold
than a stack of shorter devices, and wide, long devices shift less at the
``ss`` corner than narrow ones of the same ratio. In DC sweeps of the stage
alone, four 0.4u/3u devices in series in place of ``MN1`` carried 3.9 nA at
the trip point at ``ss_cold`` against 7.1 nA, and their ratio was 6.7
against 5.2.

The gates of the first stage load ``p`` with about 39 fF at the trip point
at ``tt`` and 56 fF with ``p`` at 0.37 V (from the operating point), against
16 fF for the first cut. The extra 23 fF to 40 fF is 1.5% to 2.5% of
``C1 + C2 + C3`` and lowers the hysteresis step by about that share, half of
the 5% that the row on the drawn core allows.

The oscillator testbench was run with ``signoff sim signoff/asdm.toml osc``
at the corners ``tt``, ``ss_cold`` and ``ff_hot``, each with ``--at
vdd=0.55,0.65 --at temp=0,70``, and at ``ss_cold`` and ``ff_hot`` with
``--at vdd=0.6 --at temp=27``. Its bias currents come from ideal sources, so
``Ic`` is 12.15 nA to 12.20 nA at every point. The two runs at ``tt`` and
0 C stopped with a timestep too small (2.6), and their rows below come from
the same decks with the largest step cut from 0.1 us to 0.097 us. The
figures are listed below.

========= ===== ===== ====== ======= ======= ========= ========= ======= ======= ========
Process   vdd   Temp  Freq   Delay   Trip    inv1 at   inv1      ``p``   ``p``   Iup /
                                             trip      mean      min     max     Idown
(corner)  (V)   (C)   (kHz)  (%)     (V)     (nA)      (nA)      (V)     (V)
========= ===== ===== ====== ======= ======= ========= ========= ======= ======= ========
tt        0.60  27    49.84  4.4     0.293   70.9      38.5      0.221   0.365   0.969
tt        0.55  0     52.06  7.9     0.252   26.6      13.3      0.185   0.320   0.982
tt        0.55  70    54.49  4.5     0.277   75.7      46.1      0.212   0.344   0.965
tt        0.65  0     46.34  3.7     0.316   84.3      42.4      0.238   0.395   0.967
tt        0.65  70    47.25  2.7     0.346   159.8     96.9      0.269   0.424   0.951
ss        0.60  27    43.43  8.0     0.279   25.9      12.9      0.205   0.354   0.984
ss        0.55  0     43.10  15.7    0.244   6.9       3.3       0.174   0.315   1.001
ss        0.55  70    47.74  7.6     0.263   31.9      18.2      0.196   0.331   0.981
ss        0.65  0     40.48  7.0     0.302   29.3      13.2      0.222   0.382   0.983
ss        0.65  70    42.15  4.1     0.328   79.5      44.8      0.250   0.407   0.966
ff        0.60  27    56.49  2.7     0.312   161.1     95.8      0.242   0.384   0.956
ff        0.55  0     60.29  4.3     0.267   80.1      44.1      0.202   0.333   0.968
ff        0.55  70    62.49  2.9     0.297   156.2     101.8     0.233   0.363   0.928
ff        0.65  0     52.41  2.3     0.336   195.6     110.1     0.260   0.414   0.954
ff        0.65  70    53.76  2.0     0.369   288.4     187.4     0.294   0.446   0.915
========= ===== ===== ====== ======= ======= ========= ========= ======= ======= ========

The loop delay at ``ss_cold`` is 15.7% of the period against 28% in the
first cut. From 0.6 V and 27 C to 0.55 V and 0 C the frequency at ``ss``
moves by -0.8%, against -8.2% in the first cut (40.02 kHz to 36.74 kHz).
Against the frequency at 0.6 V and 27 C at the same process corner, the
frequency in this testbench lies between 0.928 (``ff``, 0.65 V, 0 C) and
1.106 (``ff``, 0.55 V, 70 C) times that value. ``p`` stays at least 0.174 V
from either rail.

2.4 Held frequency of the macro
-------------------------------

The whole macro was run at zero input with FREQ at 6 and BAL at 16 by
``signoff sim signoff/asdm.toml modulate`` at ``tt``, ``ss_cold`` and
``ff_hot``, each with ``--at vdd=0.55,0.65 --at temp=0,70``, and at
``ss_cold`` and ``ff_hot`` with ``--at vdd=0.6 --at temp=27``. The table
below gives the frequency of the zero-input record and, in parentheses, its
ratio to the frequency at 0.6 V and 27 C at the same process corner. A trim
at 0.6 V and 27 C that ends on 50 kHz holds 50 kHz times this ratio, before
the trim residue of 1.5%.

======= ============ ============== ============== ============== ==============
Process 0.60 V, 27 C 0.55 V, 0 C    0.55 V, 70 C   0.65 V, 0 C    0.65 V, 70 C
======= ============ ============== ============== ============== ==============
tt      51.70 kHz    51.86 (1.003)  57.92 (1.120)  47.83 (0.925)  51.85 (1.003)
ss      43.19 kHz    40.81 (0.945)  48.51 (1.123)  40.08 (0.928)  44.29 (1.025)
ff      61.64 kHz    62.93 (1.021)  77.80 (1.262)  56.58 (0.918)  68.86 (1.117)
======= ============ ============== ============== ============== ==============

Every ratio lies between 0.918 and 1.123 except at ``ff``, 0.55 V and 70 C,
where it is 1.262 (63.1 kHz held). The oscillator testbench with ideal bias
currents gives 1.106 at that point, so the rest is the drift of ``Ic`` in the
bias at ``ff`` and 70 C (3.4), which is open. At ``ss``, 0.55 V and 0 C the
estimate is 47.2 kHz, against 40.97 kHz held in the first cut. At 0.55 V and
70 C the ``tt`` and ``ss`` corners (1.120 and 1.123) hold 56.0 kHz and
56.2 kHz, 2.4% to 2.7% inside the limit, which the trim residue narrows to
about 1%.

The trim testbench was then run at each corner with the four extremes of
the held-frequency row (``signoff sim signoff/asdm.toml trim --corner
CORNER``, with ``--samples 0`` at ``tt`` and ``ff_hot``, while the run at
``ss_cold`` was stopped in its mismatch samples once the five points below
had completed). It trims at 0.6 V and 27 C and holds the codes, and gives
the figures below in kHz.

======= ========= ======= =========== ============ =========== ============
Process FREQ code Trimmed 0.55 V, 0 C 0.55 V, 70 C 0.65 V, 0 C 0.65 V, 70 C
======= ========= ======= =========== ============ =========== ============
tt      5         50.49   50.66       56.57        46.70       50.64
ss      13        50.16   46.79       56.30        46.60       51.51
ff      0         52.98   53.99       68.56        48.47       60.64
======= ========= ======= =========== ============ =========== ============

At ``ss``, 0.55 V and 0 C the held frequency is 46.79 kHz, against
40.97 kHz in the first cut, and ``tt`` and ``ss`` hold within the limit at
every extreme. At ``ff`` the trim ends on code 0 at 52.98 kHz, 0.48 kHz above
the trimmed limit, because the shorter delay raised the frequency there.
The FREQ range is set in the bias block (review finding R10). The ``ff``
extremes at 70 C (68.56 kHz and 60.64 kHz, 1.294 and 1.145 times the
trimmed frequency, against 1.106 and 0.952 with ideal bias currents) come
from the drift of ``Ic`` in the bias (3.4).

The duty swing of the ``modulate`` runs above is 0.344 to 0.568 wherever
all three records completed. Power at ``tt`` is 116.4 nW (``signoff sim signoff/asdm.toml
power --corner tt``), against 99.3 nW for the first cut.

2.5 Variants not adopted
------------------------

Three first stages were simulated in the oscillator testbench before the
adopted one.

- ``MP1`` 2u/1u over one ``MN1`` of 0.3u/12u, with the minimum second stage,
  carried 5.2 nA at its trip point at ``ss_cold``, below ``Ic/2``, and
  30.8 nA on average at ``tt``. The delay was 18.6% at ``ss_cold``. The PMOS
  was widened by 1.25 and the NMOS by 1.33.
- ``MP1`` 4u/1u over ``MN1`` 0.6u/24u carried 9.1 nA at its trip point at
  ``ss_cold``, but the delay there stayed at 19.1%, because the stage's drain
  capacitance grows with its current. Its NMOS gate of 14.4 um2 loads ``p``
  with about 90 fF, 6% of the capacitor array. At ``ff_hot`` its trip point
  rose above ``0.6*vdd``, outside the reference ramp of the testbench, and no
  figure was printed. At ``tt`` the testbench read 97.9 kHz with negative
  delays, which was not examined further.
- With ``MP1`` at 2.4u/1u, NMOS of the same ratio as 0.36u/12u but smaller
  (0.18u/6u and 0.15u/5u) carried 4.6 nA and 4.2 nA at the trip point at
  ``ss_cold``, against 6.3 nA for 0.36u/12u, all at 36 nA to 37 nA on average
  at ``tt``. Narrow, short devices shift most at the ``ss`` corner, so the NMOS
  is 0.4u/12u.

Second stages were compared with a first stage of the adopted type. Wider
long devices, 0.5u/0.5u over 0.15u/1u and 1u/0.5u over 0.15u/2u, loaded
``a1`` and gave 17.9% and 20.5% at ``ss_cold`` and 5.8% and 7.4% at ``tt``,
against 18.6% and 5.4% for the minimum stage (with ``MP1`` 2u/1u and ``MN1``
0.3u/12u). With the adopted first stage, the minimum second stage gives
17.7% and 5.1%, 0.3u/0.3u over 0.15u/0.5u gives 15.6% and 4.5%, and the
adopted 0.3u/0.2u over 0.15u/0.4u gives 15.7% and 4.4%.

2.6 Timestep too small with the resized stages
----------------------------------------------

Each of the three second stages tried with the adopted first stage stopped
some transients with a timestep too small. Every stop that was examined
came as ``p`` falls through the trip point, while ``a1`` rises through
0.21 V to 0.28 V and ``a2`` starts to fall. The runs that stopped are listed
below.

- 0.3u/0.3u over 0.15u/0.5u: the +10 mV record of ``modulate`` at 0.65 V at
  ``ff`` and 70 C (``ff_hot``), at ``ss`` and 70 C and at ``ff`` and 0 C.
  The oscillator testbench completed at all 15 points.
- Minimum second stage: the zero-input record of ``modulate`` at ``tt`` and
  at ``ff``, 0.6 V and 27 C, and so the power testbench at ``tt``. The
  oscillator testbench completed at all 15 points.
- 0.3u/0.2u over 0.15u/0.4u (adopted): the oscillator testbench at ``tt`` and
  0 C at both supplies, and the -10 mV record of ``modulate`` at ``tt``,
  0.65 V and 70 C and at ``ff``, 0.55 V and 0 C.

About one run in ten stopped with each variant, as in 4.1, and which runs
stop moves with the sizes. The adopted sizes were chosen for their delay.
That ``modulate`` at the three corners and ``power`` at ``tt`` complete with
them is not a fix, and the stops are open.

2.7 Held frequency with the revised bias and the drawn core
-----------------------------------------------------------

With the revised bias block, the drawn core and the FREQ range moved to
``(27 + FREQ)/32`` (R10), the clean-clone sign-off (``.ci/run`` of commit
b474727) trims to 48.88 kHz to 49.95 kHz at the corners on codes 3
(``ff_hot``), 7 (``tt``) and 12 (``ss_cold``), and holds 45.95 kHz to
54.45 kHz over the supply and temperature extremes, and 45.89 kHz to
54.42 kHz over the mismatch samples. The highest held frequency is at
``tt``, 0.55 V and 70 C, and the lowest at ``ss``, 0.55 V and 0 C, where
the loop delay at cold outweighs the ``1/vdd`` rise. Before the range was
moved, the extracted core at code 6 ran at 47.2 kHz (``tt``), 40.8 kHz
(``ss``) and 52.1 kHz (``ff``) at 0.6 V and 27 C (``signoff sim
signoff/asdm.toml modulate --at vdd=0.6 --at temp=27``), which would have
put ``ss`` on code 14 with the old steps of 0.025.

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

3.8 Mirrors at 4 Ut or with the drain held
-------------------------------------------

Every mirror on the path from ``iref`` to ``Iup`` and ``Idown`` now either
has its diode at a ``Vgs`` of at least 4 Ut at ``ff_hot`` (118 mV at 70 C),
or holds the diode's drain at the mean drain voltage of its copies. The NMOS
diodes are series stacks of long units 0.3u wide per finger, and the PMOS
reference fingers are 0.15u/24u (``pref``) and 0.15u/16u (``pbal``), so each
diode runs at a higher current density than before. The down diode must keep
the 0.3u/40u geometry of the down units, and its ``Vgs`` is only 0.10 V at
``ff_hot``. Its gate is therefore driven by an amplifier (PMOS pair 4u/1u, since split into 2.7u straight
and 1.3u crossed halves (3.22),
tail of two tail units in series, NMOS load at the density of the down
diode) that holds its drain ``xdown`` at ``half_vdd``. The down units'
drains follow ``p``, whose mean is the trip point of ``inv1``, designed near
``vdd/2``. ``half_vdd`` comes from two equal PMOS diodes, each in its own
well, with a 96 fF capacitor (8u x 8u) to each rail that sets it during the
supply ramp. The tail diode is now one tail unit carrying ``Im/4``, which
saves 7.5 nA. The followers of 3.4 are removed.

The mirrors and their diodes at ``ff_hot`` are listed below, from ``signoff
sim signoff/asdm.toml bias --corner ff_hot``. The drain offset is the mean
drain voltage of the copies minus that of the diode, with the bench holding
the oscillator units at ``vdd/2`` and the tails at 0.3 V.

.. list-table::
   :header-rows: 1

   * - Diode
     - Geometry
     - Copies
     - ``Vgs`` at ``ff_hot``
     - Drain offset
     - Rule met by
   * - ``iref``
     - six in series, 1.2u/30u, 4 fingers
     - six 0.3u/30u in series (``iref/4``)
     - 182 mV
     - 328 mV
     - 4 Ut
   * - ``pref``
     - 40 fingers 0.15u/24u
     - FREQ legs into ``nim``
     - 140 mV
     - -330 mV
     - 4 Ut
   * - ``nim``
     - six 0.3u/30u in series
     - ``bias_tail``, ``pbal``
     - 180 mV
     - 321 mV
     - 4 Ut
   * - ``pbal``
     - 37 fingers 0.15u/16u
     - BAL legs into ``xdown`` and ``fold``
     - 128 mV
     - -264 mV
     - 4 Ut
   * - ``fold``
     - three 0.3u/60u in series
     - ``bias_up``
     - 186 mV
     - 286 mV
     - 4 Ut
   * - ``bias_down``
     - 0.3u/40u, gate from the amplifier
     - four down units
     - 101 mV
     - -4.7 mV
     - drain held
   * - ``bias_up``
     - four up units, 2 series x 2 parallel
     - four up units
     - 178 mV
     - -147 mV
     - 4 Ut

3.9 Kick switches leaked at ff_hot
----------------------------------

The first start-up pulse pulled each PMOS line through an NMOS switch
(0.3u/1u, gate on ``start``) in series with one ``MR`` unit. At ``ff_hot``
the switches leaked at zero gate voltage: ``Im/iref`` came out 2.39,
``Ic/iref`` 6.48 and ``Iup/Idown`` 1.22. The switches are now PMOS, gated
by ``start_b`` from an inverter, so their gate sits at ``vdd`` above their
source in normal operation. ``Im/iref`` at ``ff_hot`` returned to 1.04.

3.10 Down amplifier rang
------------------------

The amplifier loop around the down diode has its second pole at the
transconductance of the down diode over the capacitance of ``bias_down``,
which the four down units dominate, so the capacitor ``CDC`` across the
diode sets the bandwidth. Three versions were run in the bias testbench at
``tt``.

.. list-table::
   :header-rows: 1

   * - Version
     - Result
   * - tail ``Im/4``, load 0.3u/10u, ``CDC`` 10u x 10u
     - ``Idown`` rang with a period of about 60 us, BAL smallest step
       -0.26 nA (not monotonic)
   * - tail ``Im/8``, ``CDC`` 12u x 12u
     - BAL steps 0.55 to 0.57 nA, but at ``ff_hot`` the load diode sat at
       17 mV, the amplifier was unbalanced and ``xdown`` sat 30 mV above
       the copies (``Iup/Idown`` 1.038)
   * - load of three 0.15u/30u in series, ``CDC`` 18u x 18u
     - drain offset -4.7 mV at ``ff_hot``, ``Idown`` settles in about 50 us
       after a BAL step without ringing, BAL steps 0.530 to 0.541 nA

The load at the density of the down diode keeps ``amp_mirror`` near
``bias_down`` at every corner. Its larger gate capacitance brought the
ringing back, which the larger ``CDC`` removed.

3.11 Half-supply divider at ss_cold
-----------------------------------

A first divider of four PMOS 0.15u/8u diodes, each in its own well,
carried femtoamperes at ``ss_cold``. The operating point put ``half_vdd``
at 294 mV against 275 mV, and the down drain 19 mV above its copies. Two
diodes of two 0.15u/16u in series each give 275.3 mV at ``ss_cold`` and
325.0 mV at ``ff_hot``.

3.12 Start-up kicks too weak at ss_cold
---------------------------------------

With the longer PMOS fingers ``pref`` and ``pbal`` carry the gate
capacitance of 89 and 127 long fingers, so the pulse of 3.9 was made to
pull every line. The attempts, with the
``startup`` row at ``ss_cold`` (``signoff sim signoff/asdm.toml startup``),
are listed below.

.. list-table::
   :header-rows: 1

   * - Version
     - Third rising edge at ``ss_cold``
   * - PMOS switch (0.3u/1u) in series with one ``MR`` unit on each PMOS
       line
     - 198.4 us
   * - four ``MR`` units a line, and ``iref`` precharged from ``start``
     - 179.1 us (the same deck run by hand)
   * - PMOS lines pulled straight to ``vss`` by 2u/1u PMOS switches with
       their wells on the line, ``nim`` and ``fold`` pulled up by 0.15u/10u
       PMOS from ``vdd``, ``iref`` precharged
     - 48.5 us

The switch of the first version sat at a gate voltage of about 0.33 V at
``ss_cold`` and passed some tens of pA, and the testbench's 1 pF on the
``iref`` pad takes 30 us to charge with 10 nA, during which no ``MR`` unit
conducts. A PMOS switch with its well on the line has the lower threshold
of a device without body effect. During the pulse a PMOS switch ties
``xdown`` to ``bias_down`` (``MDK``), so the down diode works as a plain
diode and does not wait for the slewing amplifier.

3.13 Tie switch leaked at ff_hot
--------------------------------

The tie of 3.12 was first an NMOS 0.3u/1u with its gate on ``start``. In
normal operation its gate sat 0.10 V below its source at ``ff_hot``, and
its leakage from ``xdown`` into ``bias_down`` left ``Iup/Idown`` at 1.030.
A PMOS tie gated by ``start_b`` brought it to 1.010.

3.14 Master current drifted at ff_hot
-------------------------------------

With the rule of 3.8 met, ``Ic/iref`` still rose 6.0% from 27 C to 70 C at
``ff_hot`` (``Ic/Im`` 1.3%). Each mirror was run alone at ``ff`` with its
copy's drain at the level it has in the block. From 27 C to 70 C the
``iref`` mirror (one 0.3u/30u against four in series) rose 0.94%, the
``pref`` mirror 0.43%, the ``nim`` mirror (three 0.15u/30u in series)
2.45%, the fold mirror (the same unit) 1.51% and the tail mirror 0.16%.
Six 0.3u/30u in series rose 0.16% in the ``nim`` mirror, and the ``iref``
mirror built as six in series on both sides, the diode with four fingers,
rose 0.33%. Both are used. ``Ic/iref`` now rises 2.3% at ``ff_hot``.
Lengthening the ``pref`` fingers from 16u to 24u moved ``Im/iref`` at
``ff_hot`` only from 1.053 to 1.048.

3.15 Fold stack stopped the start-up transient
----------------------------------------------

The fold diode and its copy as six 0.3u/30u in series stopped the
``startup`` deck at ``tt`` (332 us) and ``ff_hot`` (159 us) with a
timestep too small at the node ``fold`` (see 4.1). Three 0.3u/60u in
series, with the same ratio of width to length, complete at all three
corners.

3.16 Bench figures from unsettled transients
--------------------------------------------

The bias testbench first took its operating figures at the end of a 300 us
start-up transient and stepped BAL and FREQ every 100 us in one transient.
After the start-up pulse the down loop settled to 1% only after 156 to
223 us, and after a large BAL step it needed more than 100 us, so the
smallest BAL step read 0.19 to 0.32 nA at the three corners against an LSB
of 0.54 nA. The static figures, the BAL and FREQ sweeps and the 27 C point
of the drift now come from operating points, one a code, and the transient
measures the start-up alone.

3.17 Start-up with the pulse
----------------------------

The capacitor ``CST`` (8u x 8u) ties ``start`` to ``vdd``, so ``start``
follows the supply ramp, and four 0.3u/30u in series on the ``iref`` line
(about 0.4 ``iref``) discharge it. While ``start`` is high, ``start_b`` is
low and the kicks of 3.12 pull the lines, ``MZR`` precharges the ``iref``
pad, and ``MDK`` ties the down diode. Once ``start`` has fallen to ``vss``
every kick is a PMOS whose gate sits at or above its source, or an NMOS at a
``Vgs`` of ``-v(iref)``. The operating point of the bias testbench gives
``start`` at 0.06 to 0.56 mV. With zero-volt sources added in the drains of
the eight kick and tie devices in a copy of that testbench, each carries at
most 0.09 pA at ``ss_cold``, 0.48 pA at ``tt`` and 9.8 pA at ``ff_hot``
(``pbal``, 0.4% of its line) in normal operation. The decoupling capacitors
of ``bias_tail`` and ``bias_up`` are 4u x 4u (24 fF), since the gate
capacitance of the units dominates these lines.

The ``startup`` row and the time from which every period of ``y`` stays
within 5% of its final value (read from the same waveforms) are listed
below. The first edges come during the pulse, when the kicked currents
make the oscillator run fast, so the second column is the time at which
the bias has settled.

.. list-table::
   :header-rows: 1

   * - Corner
     - Third rising edge (row)
     - Period within 5% from
   * - ``tt``
     - 17.3 us
     - 124 us
   * - ``ss_cold``
     - 48.5 us
     - 132 us
   * - ``ff_hot``
     - 9.3 us
     - 137 us

In the bias testbench, with an ideal ``iref`` and no pad capacitance, the
last branch current reaches 1% of its operating point at 182 us (``tt``),
151 us (``ss_cold``) and 203 us (``ff_hot``). The heavy ``pref`` and
``pbal`` lines recover from the kick with their own ``C*n*Ut/I``, and the
down amplifier follows them.

3.18 Bias figures at the corners and extremes
---------------------------------------------

The figures below are from ``signoff sim signoff/asdm.toml bias modulate
--corner tt,ss_cold,ff_hot``, which also runs the supply and temperature
extremes of the row ``bias_ic_drift``. The drift is taken against an
operating point at 27 C and the same supply in the same run. ``Vgs`` min is
the lowest diode voltage of the path other than ``bias_down``, whose drain
offset is given instead. 4 Ut is 94 mV at 0 C, 103 mV at 27 C and 118 mV
at 70 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``vdd``, temp
     - ``Ic/iref``
     - ``Iup/Idown``
     - ``Ic/Im`` drift
     - ``Ic/iref`` drift
     - ``Vgs`` min
     - ``bias_down`` ``Vgs``, drain offset
   * - ``tt``
     - 0.6 V, 27 C
     - 2.354
     - 0.986
     - -0.00%
     - +0.00%
     - 252 mV
     - 179 mV, +0.0 mV
   * - ``tt``
     - 0.55 V, 0 C
     - 2.330
     - 0.981
     - -0.06%
     - -0.30%
     - 266 mV
     - 199 mV, -0.0 mV
   * - ``tt``
     - 0.65 V, 0 C
     - 2.364
     - 0.989
     - -0.03%
     - -0.23%
     - 267 mV
     - 199 mV, +0.0 mV
   * - ``tt``
     - 0.55 V, 70 C
     - 2.357
     - 0.986
     - +0.15%
     - +0.83%
     - 211 mV
     - 146 mV, -0.4 mV
   * - ``tt``
     - 0.65 V, 70 C
     - 2.389
     - 0.992
     - +0.13%
     - +0.80%
     - 212 mV
     - 146 mV, -0.3 mV
   * - ``ss_cold``
     - 0.55 V, 0 C
     - 2.343
     - 0.981
     - -0.11%
     - -0.55%
     - 310 mV
     - 243 mV, -0.2 mV
   * - ``ss_cold``
     - 0.55 V, 0 C
     - 2.343
     - 0.981
     - -0.11%
     - -0.55%
     - 310 mV
     - 243 mV, -0.2 mV
   * - ``ss_cold``
     - 0.65 V, 0 C
     - 2.381
     - 0.989
     - -0.08%
     - -0.46%
     - 311 mV
     - 244 mV, +0.1 mV
   * - ``ss_cold``
     - 0.55 V, 70 C
     - 2.380
     - 0.988
     - +0.19%
     - +1.03%
     - 274 mV
     - 190 mV, +0.1 mV
   * - ``ss_cold``
     - 0.65 V, 70 C
     - 2.416
     - 0.995
     - +0.17%
     - +0.99%
     - 275 mV
     - 191 mV, +0.1 mV
   * - ``ff_hot``
     - 0.65 V, 70 C
     - 2.337
     - 0.983
     - +0.65%
     - +2.29%
     - 128 mV
     - 101 mV, -4.7 mV
   * - ``ff_hot``
     - 0.55 V, 0 C
     - 2.263
     - 0.971
     - +0.05%
     - +0.32%
     - 193 mV
     - 154 mV, -0.3 mV
   * - ``ff_hot``
     - 0.65 V, 0 C
     - 2.293
     - 0.979
     - +0.07%
     - +0.37%
     - 194 mV
     - 154 mV, -0.2 mV
   * - ``ff_hot``
     - 0.55 V, 70 C
     - 2.308
     - 0.976
     - +0.67%
     - +2.33%
     - 127 mV
     - 100 mV, -4.9 mV
   * - ``ff_hot``
     - 0.65 V, 70 C
     - 2.337
     - 0.983
     - +0.65%
     - +2.29%
     - 128 mV
     - 101 mV, -4.7 mV

Over the same fifteen runs ``Ic/Im`` stays within 2.411 to 2.433, the BAL
steps within 0.516 to 0.557 nA with the sum of ``Iup`` and ``Idown``
within 1.6%, and the FREQ steps within 2.41% to 2.52%. The block draws
21.6 nA at ``tt`` against its 27 nA, and 40.5 nA at ``ff_hot``.

3.19 Whole macro with the revised bias
--------------------------------------

The rows of the whole macro were run on the schematic netlists with the
revised bias block. They are listed below with the command that made them
(``signoff sim signoff/asdm.toml BENCH``).

.. list-table::
   :header-rows: 1

   * - Row
     - Corners run
     - Result
     - First cut
   * - ``function`` duty swing (``modulate``)
     - ``tt``, ``ss_cold``, ``ff_hot``
     - 0.491, 0.539, 0.408
     - 0.487 (``tt``), 0.359 (``ff_hot``)
   * - ``startup``
     - ``tt``, ``ss_cold``, ``ff_hot``
     - 17.3, 48.5, 9.3 us (see 3.17)
     - 196.2 us (``ss_cold``)
   * - ``power``
     - ``tt``
     - 91.5 nW
     - 99.3 nW
   * - ``psr_step``
     - ``tt``, ``ss_cold``, ``ff_hot``
     - -0.309, -0.421, -0.315 mV
     - -0.465 mV (``ss_cold``)
   * - ``psr_ripple``
     - ``ss_cold``, ``ff_hot``
     - -0.003, -0.013 mV
     - 0.017 mV (``tt``)

The ``psr_ripple`` deck at ``tt`` stopped at 291 us, before the ripple
starts, with a timestep too small at ``xdut.xbias.freq2_b`` (see 4.1), so
the row has no value at ``tt`` on this netlist. The same deck run by hand
with the largest step of the ripple record cut from 0.1 us to 0.09 us
completes and gives -0.006 mV (``benches/post.tcl psr_ripple`` on its
waveforms). The deck itself is unchanged.

The ``modulate`` deck prints the frequency at zero input with FREQ 6 and
BAL 16 held. At ``ff`` it was run over the supply and temperature grid
(``--corner ff_hot --at vdd=0.55,0.6,0.65 --at temp=0,27,70``). The
frequencies and their ratio to 0.6 V and 27 C (54.13 kHz) are listed below.

.. list-table::
   :header-rows: 1

   * - ``vdd``
     - 0 C
     - 27 C
     - 70 C
   * - 0.55 V
     - stopped (timestep too small at ``iref_pin``)
     - 57.64 kHz (1.065)
     - 59.73 kHz (1.103)
   * - 0.60 V
     - 53.96 kHz (0.997)
     - 54.13 kHz (1.000)
     - 55.84 kHz (1.032)
   * - 0.65 V
     - 50.96 kHz (0.941)
     - 50.99 kHz (0.942)
     - 52.45 kHz (0.969)

Against the trimmed frequency the ``ff`` corner now spans -5.9% to +10.3%,
where the first cut reached 67.78 kHz at 0.55 V and 70 C. From 50 kHz that
is 47.1 to 55.2 kHz, inside 42.5 to 57.5 kHz with the 1.5% trim residue.
The 0.55 V, 0 C point was not obtained.

The same grid at ``ss`` (``--corner ss_cold``) is listed below, against
40.45 kHz at 0.6 V and 27 C. The duty swing stays within 0.419 to 0.544
over the grid.

.. list-table::
   :header-rows: 1

   * - ``vdd``
     - 0 C
     - 27 C
     - 70 C
   * - 0.55 V
     - 36.67 kHz (0.907)
     - 40.49 kHz (1.001)
     - 44.73 kHz (1.106)
   * - 0.60 V
     - 38.03 kHz (0.940)
     - 40.45 kHz (1.000)
     - 43.25 kHz (1.069)
   * - 0.65 V
     - 38.16 kHz (0.943)
     - 39.68 kHz (0.981)
     - 41.58 kHz (1.028)

From 50 kHz the ``ss`` corner spans 45.3 to 55.3 kHz, where the first cut
reached 40.97 kHz at 0.55 V and 0 C. The loop delay of the first stage at
``ss`` (2.1) is unchanged in this netlist.

With FREQ 6 held, ``modulate`` gives 48.41 kHz at ``tt``, 36.67 kHz at
``ss_cold`` and 52.45 kHz at ``ff_hot``. Taking the frequency as
proportional to ``Im``, 50 kHz needs ``Im`` at 1.03 of nominal at ``tt``
(code 7.3), 1.36 at ``ss`` (code 20.5, beyond the top code 15 at 1.225)
and 0.95 at ``ff`` (code 4.1). With two codes of margin at either end the
range would have to reach from 0.90 or below to 1.41 or above, which the
present 0.025 step over 15 codes does not cover while the loop delay at
``ss`` stays as in 2.1. The fixed share is the 34 fingers of ``MPF`` and
each bit is one to eight fingers of the same 0.15u/24u unit as the 40
fingers of ``MP``, so the fixed part and the step are set by finger counts
alone.

3.20 Open items of the bias block
---------------------------------

The down diode's drain is held at ``vdd/2``. The first-cut ``inv1`` trips
15.5 mV below ``vdd/2`` at ``tt``, 19.7 mV below at ``ss_cold`` and 23.5 mV
above at ``ff_hot`` (datasheet, section 5). Against that trip point the
drain offset of the down diode would be -15.5 mV (``tt``), -20.0 mV
(``ss_cold``) and +18.8 mV (``ff_hot``), at the edge of the 20 mV of the
rule. Once the resized first stage is fixed, a divider ratio or a scaled
replica of its first stage can set ``half_vdd`` at its trip point. The up
diode meets the rule by its ``Vgs`` alone (178 mV at ``ff_hot``), and
``Iup/Idown`` is 0.971 to 0.995 over the corners and extremes, which BAL
removes at the trim point.

3.21 Down diode held at half the supply (open)
----------------------------------------------

The amplifier holds the down diode's drain at ``vdd/2``. With the resized
first stage the trip point, about which ``p`` and the discharge units'
drains swing, sits 7 mV, 31 mV and 44 mV from ``vdd/2`` at ``tt``,
``ss_cold`` and ``ff_hot`` (``make blocks``), and the down diode sits at
101 mV at ``ff_hot``, below 4 Ut (118 mV). Neither rule for the mirror
holds at ``ss_cold`` and ``ff_hot``. The copy error it leaves was measured
by holding the consumers of the ``bias`` testbench at the trip point in
place of ``vdd/2`` (its deck from the full sign-off run, edited by hand):
``Idown`` moved by -0.16%, -0.76% and +0.85% at ``tt``, ``ss_cold`` and
``ff_hot``, and ``Iup`` by less than 0.1%. Every held frequency and offset
row is met with this error in the circuit. A reference that tracks the trip
point, a scaled copy of the first stage with its input on its output, would
remove it, but the smallest copy that keeps the first stage's channel
lengths draws about 26 nA at ``tt``.

3.22 Down loop damped by a split input pair
-------------------------------------------

A BAL step enters the down loop as a current into ``xdown``. The loop
integrates the error on ``CDC``, so the response of ``Idown`` has a zero at
``gm_A/CDC``, and to return ``xdown`` to ``half_vdd`` the down diode must also
carry away the charge ``CDC*dV(bias_down)``. Even a well-damped loop
therefore overshoots by about ``gm_A/gm_MD``, which was 0.30 with the 4u/1u
pair at ``Im/8``. A larger ``CDC`` keeps that ratio and the ratio of the
right-half-plane zero ``gm_MD/CDC`` to the crossover. The drawn block adds
capacitance at ``xdown`` and ``bias_down``, which lowers the second pole, and
the step row of ``signoff/asdm_bias.toml`` (``bias_step``, BAL 16 to 24)
read an overshoot of 35.4%, 32.0% and 36.5% on the extraction at ``tt``,
``ss_cold`` and ``ff_hot`` against at most 20%. ``CDC`` grown by 300 fF and
700 fF gave 32.5% and 31.8% at ``tt`` on the schematic.

Each input of the pair is now split into 2.7u straight and 1.3u crossed
(``XMA1X``, ``XMA2X``), which leaves 0.35 of the pair's ``gm`` at the same
tail current and mirror density, so the block draws the same current.
``CDC`` is 16u x 16u and ``CD`` is removed, which cost about one point of
overshoot and some start-up time. The loop gain was taken by Tian's method
at ``bias_down`` on the schematic with the old drawing's extracted wiring
added, and is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase margin before
     - Phase margin after
     - Crossover after
     - ``gm_A/gm_MD`` after
   * - ``tt``
     - 41.6 degrees
     - 69.0 degrees
     - 2.58 kHz
     - 0.10
   * - ``ss_cold``
     - 47.2 degrees
     - 70.2 degrees
     - 2.36 kHz
     - 0.095
   * - ``ff_hot``
     - 43.8 degrees
     - 72.4 degrees
     - 2.07 kHz
     - 0.083

``signoff run signoff/asdm_bias.toml`` on the redrawn block gives an
overshoot of 14.4%, 11.8% and 9.0% and a settling of 40.0 us, 36.1 us and
55.5 us at ``tt``, ``ss_cold`` and ``ff_hot``. Settling is now set by the
recovery of ``Iup`` through the fold mirror.

A lower ``gm`` also lowers the amplifier's slew current, and the start of
the block depends on how fast the amplifier follows the bias chain out of
the start-up kick. The variants below were run on the schematic with the
drawn wiring, in the ``bias_step`` deck with the step moved to 800 us. The
start-up column is the last time ``Idown`` lies outside 1% after a dead
supply.

.. list-table::
   :header-rows: 1

   * - Version
     - Overshoot, ``tt``
     - Start-up, ``tt``
     - Start-up, ``ff_hot``
   * - 4u pair, ``CDC`` 18u, ``CD``
     - 35.2%
     - 192 us
     - 249 us
   * - split 0.25, ``CDC`` 18u
     - 7.3%
     - 452 us
     - not run
   * - split 0.3, ``CDC`` 16u, no ``CD``
     - 11.7%
     - 255 us
     - about 400 us
   * - split 0.35, ``CDC`` 16u, no ``CD`` (adopted)
     - 14.3%
     - 168 us
     - 342 us

A nulling resistor in series with ``CDC`` would need at least 14 MOhm
(``1/gm_MD``), about 10,000 squares of ``rhigh`` with about 0.5 pF to the
substrate, and an ideal 5 to 30 MOhm moved the overshoot by less than one
point. A tail of ``Im/32`` gave 5.5% but left ``xdown`` 8 mV low 400 us after
the start, and a four-unit load settled in 325 us to 430 us.

At ``ff_hot`` the amplifier's mirror diode sits at 70 mV against 102 mV on
``bias_down``, and its copy error over the lower ``gm`` moves the down
drain offset of the ``bias`` testbench from -4.0 mV to -13.7 mV. ``Idown``
moves by -0.2%, and every bias row holds. In ``bias_startup`` of
``benches/crossings.toml`` ``Idown`` settles to 1% in 199 us, 173 us and
398 us at ``tt``, ``ss_cold`` and ``ff_hot``, against 148 us, 179 us and
120 us before. The macro's ``startup`` row reads the third rising edge of
``y``, 68.9 us at ``ss_cold`` with the folded extractions.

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

4.5 Records of one cycle
------------------------

A whole ``signoff run`` of the first cut took 175 to 239 CPU minutes, 201
of them in the trim. Every DC record now ends at the second rising edge of
``y``, one whole cycle after the first, by ngspice stop conditions
(``stop when``, then ``resume``) at levels that bracket ``vdd/2`` at every
supply. The first stop waits for ``y`` low, so a record whose operating
point put ``p`` above the trip point still holds one whole cycle. The
``records`` testbench runs the same records on to their fifth rising edge,
and ``make records`` compares one cycle with four at ``tt`` and
``ss_cold``. On the first cut it gave 0.024% and 0.005% in frequency and
7e-5 and 2e-5 in duty, against 0.1% and 0.001. On the revised circuit with
the extracted core it gave 0.135% and 0.047% in frequency and 0.00037 and
0.00013 in duty, so the frequency at ``tt`` missed its 0.1% by 0.035%.
Section 4.8 moves the start of the records and gives the figures now. The
cycles of the +10 mV record at ``tt`` read 37.87, 37.77, 37.82, 37.83 and
37.82 kHz: the loop rings by 0.15% about its mean for three cycles after
the operating point, so a second or third cycle is no nearer than the
first. This is open in ``signoff/pending``. It moves a trimmed or held
frequency by less than 0.2%, against margins of 2% or more.

Most of the time of a record goes into the three edges of ``y`` it holds,
about 90 time points each, against 10 a microsecond on the ramps. A 0.2 us
largest step took as long as 0.1 us, and a ``trtol`` of 7 cut the points
by a quarter but not the time and moved the frequency at +10 mV by 0.2%.
Both stay as they were.

4.6 A trim point in one ngspice session
---------------------------------------

The trim runs every record of a point in one ngspice process in pipe mode
(``ngspice -p``). The codes and the input are set by ``alter`` on the
sources of the trim pins and the input, which keeps the run's mismatch
draw and needs no new parse. The held codes take a second session at the
run's supply and temperature. The slope for the offsets comes from the
records at zero and +10 mV, because the duty is linear in the OTA current,
and serves the untrimmed offset too, because the slope does not depend on
the codes. A trim point at ``tt`` took 161 s of CPU in the first cut, and
35 s (ten records) with sessions on the first cut's circuit. On the
revised circuit, whose bias block holds 122 transistors against 76, a
record takes about 5.4 s alone. ``bypass=1`` in the sign-off options skips
the models of devices whose terminals have not moved, which took a record
to 3.9 s alone with every figure of the sign-off unchanged to the digits
printed. In the full sign-off, with eight runs at once, a trim point of
eleven records still takes about a minute of CPU.

4.7 Supply ripple windows
-------------------------

Ripple of 10 MHz with 1 ns edges costs about 2.4 s of CPU a microsecond
(9,336 time points in 20 us at ``tt``). The ripple records now start the
ripple after enough cycles for the window before it and end at the rising
edge that closes the window after it. The windows are four cycles before
and after, skipping two, at 1 MHz, and one cycle before and after, with no
cycle skipped, at 10 MHz. The first cut's records read as listed below at
``tt`` for several windows (count before and after, cycles skipped).

.. list-table::
   :header-rows: 1

   * - Ripple
     - Window
     - Shift (mV)
   * - 10 MHz
     - 4, 2 (first cut)
     - -0.008
   * - 10 MHz
     - 1, 1
     - -0.0076
   * - 10 MHz
     - 1, 0
     - -0.0091
   * - 1 MHz
     - 8, 2 (first cut)
     - 0.017
   * - 1 MHz
     - 4, 2
     - 0.050
   * - 1 MHz
     - 2, 2
     - 0.042
   * - 1 MHz
     - 1, 1
     - 0.195

At 1 MHz a single cycle reads up to 0.4 mV, because the ripple's phase at
the crossings beats with the cycle, so four cycles are kept there.


4.8 Where the records of a session start
----------------------------------------

The clean-clone ``.ci/run`` of commit 0fb371f, the first with the ``model``
testbench and its fault, took 91.2 CPU minutes against the 90 budgeted,
52.4 of them in the trim. Each DC record started with ``p`` at 0.45 of the
supply, 23 mV below the trip point at ``tt``, 0.4 mV above it at
``ss_cold``, where the record then waits half a cycle for ``y`` to fall,
and 77 mV below it at ``ff_hot``, where the ramp to the first edge took
10 us. From that start the first cycle at ``ff_hot`` and +10 mV ran 0.48%
fast against the cycles after it, a corner that ``make records`` did not
cover.

A session's first record now places ``p_start`` for the records after it
(``alterparam`` and ``reset``, which keep the mismatch draw): the level of
``p`` a set part of the charge phase before the rising edge. The trip
point is fixed by the supply and temperature, so this holds for every code
and input of the session. The first cycle's frequency error against the
four cycles after it, with the session primed at zero input, is listed
below for the records at -10, 0 and +10 mV at ``tt``.

================ =============================================
Start            Frequency error of the first cycle
================ =============================================
0.45 of vdd      up to +0.135% (``make records`` before)
5% of the phase  +0.10%, +0.20%, +0.47%
15%              +0.035%, +0.006%, +0.054%
30%              +0.016%, +0.037%, +0.146%
50%              -0.004%, +0.070%, +0.253%
================ =============================================

At 5% the operating point leaves the first stage inside its transition,
and the first cycle runs fast. At 10% the ``ss_cold`` records started
above the trip point and waited half a cycle. The start is 15% of the
phase, with the first edge 1.1 us to 3.2 us into a record. ``make
records``, now a command testbench that primes its session as a trim point
does, gives 0.050%, 0.026% and 0.104% in frequency at ``tt``, ``ss_cold``
and ``ff_hot`` and at most 0.00033 in duty. The six whole-macro records of
the ``model`` testbench took 25.6 s, 38.0 s and 24.3 s at the three
corners against 33.4 s, 48.9 s and 32.0 s from the old start, measured
with a start 5% of the phase before the trip point. The clean-clone
``.ci/run`` of commit 930e173, with the start at 15%, took 85.3 CPU
minutes, 48.1 of them in the trim.

4.9 Where the plain decks start
-------------------------------

The plain decks started every DC record from its operating point with
``p`` at 0.27 V and read the cycle after the first edge. 0.27 V lies about
23 mV below the trip point at ``tt``, above it at ``ss_cold``, where a
record first waits half a cycle for ``y`` to fall, and about 100 mV below
it at ``ff_hot``, where the first edge comes 9 us to 21 us into a record.
At ``ff_hot`` and +10 mV that cycle read a duty of 0.6926 against 0.6943
in the four cycles after it.

``modulate`` and ``slope`` now start as the sessions do (4.8). A first
record at zero input, which writes no waveform, gives the level of ``p``
15% of a charge phase before the rising edge that ends it (``meas``), and
``alterparam`` and ``reset`` start every record after it there. If the
level cannot be measured, the deck quits before its first record, and its
figure fails for want of a waveform.

The testbench ``plain_records`` of ``make records`` runs the ``modulate``
deck itself with its records carried on to the sixth rising edge, and
compares the first whole cycle of each record with the four after it.
``signoff sim benches/crossings.toml records plain_records --corner
tt,ss_cold,ff_hot -j 2``, the command of ``make records`` on two cores,
gave the new start's figures listed below. The old start's come from the
same testbench on a copy of the deck without its first record, in a
scratch configuration. Each difference is the first cycle less the four
after it, in duty and in frequency, and the settled duty is that of the
new start.

======== ======= ========= ================== ==================
Corner   Input   Settled   Old start          New start
                 duty      (duty, frequency)  (duty, frequency)
======== ======= ========= ================== ==================
tt       -10 mV  0.24945   +0.00011, +0.011%  +0.00033, +0.037%
tt       0       0.49329   -0.00027, +0.044%  +0.00005, +0.010%
tt       +10 mV  0.73748   -0.00044, +0.157%  -0.00015, +0.056%
ss_cold  -10 mV  0.21358   -0.00012, +0.018%  +0.00033, +0.031%
ss_cold  0       0.48195   -0.00011, +0.022%  +0.00016, -0.004%
ss_cold  +10 mV  0.75114   -0.00016, +0.062%  -0.00004, +0.028%
ff_hot   -10 mV  0.29121   -0.00058, -0.052%  +0.00042, +0.076%
ff_hot   0       0.49249   -0.00145, +0.127%  +0.00006, +0.055%
ff_hot   +10 mV  0.69441   -0.00178, +0.491%  -0.00032, +0.119%
======== ======= ========= ================== ==================

The first cycle's frequency at ``ff_hot`` and +10 mV is 0.119% off, above
the 0.1% aimed at, and every duty lies within 0.00045. The sessions'
records in the same run gave 0.050%, 0.028% and 0.103% in frequency and
at most 0.00030 in duty at ``tt``, ``ss_cold`` and ``ff_hot``. The slope
from the first cycles lies 0.097%, 0.070% and 0.183% below the
settled slope at ``tt``, ``ss_cold`` and ``ff_hot`` with the new start,
against 0.112%, 0.008% and 0.298% with the old one. What remains is the
ringing of 4.5, which the second and third cycles share: from the old
start the second cycle lies up to 0.00040 in duty from the three after it
(``tt``, +10 mV), and from the new start the first lies up to 0.00045 from
them (``ff_hot``, -10 mV). Reading the second cycle was therefore no nearer
the settled figure, and it cost more. With ``signoff sim signoff/asdm.toml
modulate --corner tt`` (user CPU of the whole command, about 5.6 s of it
outside ngspice) the old deck took 25.7 s, the new one 30.3 s, and the old
one carried on to the second cycle 37.3 s. The first record costs less
than one more cycle for each record, because the records after it no
longer ramp to their first edge, which took up to 21 us at ``ff_hot`` and
32 us at ``ss_cold``. In ``plain_records`` the new start took 9.6 s, 3.4 s
and 11.0 s more than the old one at ``tt``, ``ss_cold`` and ``ff_hot``, in
runs of 73 s to 95 s. ``slope`` took 23.8 s against 19.6 s at ``tt``. The
figures at ``tt`` moved as listed below.

=========================== ========= =========
Figure at ``tt``            Old start New start
=========================== ========= =========
``modulate`` duty at -10 mV 0.24956   0.24978
``modulate`` duty at 0      0.49300   0.49334
``modulate`` duty at +10 mV 0.73703   0.73733
``modulate`` duty swing     0.48747   0.48755
``modulate`` frequency, kHz 48.541    48.525
``slope``, /V               24.374    24.378
=========================== ========= =========

``power`` averages the eight cycles after the first and needs no change.
At ``tt`` they read a duty of 0.49324, against 0.49321 in the last five
cycles of the record. The supply decks take their slope from two one-cycle
records, whose error moves a shift by the same fraction, 0.3% or less, and
keep the old start. Their windows read cycles after the first, with two
exceptions. At ``ss_cold`` the four cycles before the 1 MHz ripple at
140 us include the first, whose 0.00015 of duty moves the shift by an
estimated 0.0015 mV, and that deck is unchanged. The 10 MHz deck compares one cycle before the
ripple with one after it, and with the ripple at 50 us the cycle before it
was the first at ``ss_cold`` and ``ff_hot`` and the second at ``tt``. Its
ripple now starts at 100 us, where the cycle before it is the third or
later. ``signoff sim signoff/asdm.toml psr_ripple_10mhz`` at each corner
gives the results below, the old deck from a scratch configuration.

======== ================== ================== ========================
Corner   Shift, ripple at   Shift, ripple at   CPU (s), 50 us / 100 us
         50 us (mV)         100 us (mV)
======== ================== ================== ========================
tt       +0.0038            -0.0070            185.3 / 149.3
ss_cold  +0.0050            +0.0062            285.2 / 219.2
ff_hot   +0.0306            +0.0051            114.5 / 153.4
======== ================== ================== ========================

The CPU of the 10 MHz deck follows the time from the onset to the end of
the window after it, which moves with the phase of the cycle at the
onset. Over the three corners it fell from 585 s to 522 s.

The first cut of the start placement printed ``t_fall``, ``t_rise`` and
``p_level`` as figures of ``modulate``, because the sign-off reads every
``name = value`` line of a deck's log, so the ``meas`` lines' output is
discarded. The records of ``modulate``, ``slope`` and the macro's
``offset`` deck live in ``benches/dc_records.spice``, which each deck
includes after setting its codes and its list of inputs, and
``plain_records`` inlines that file to carry the records on.

5. Layout
=========

The oscillator core ``asdm_osc`` is drawn by ``layout/asdm_osc.tcl``, a
Magic script that places the kit's generators (``cap_cmim``,
``sg13_lv_pmos``, ``sg13_lv_nmos``) and wires them without a router.
``make layout`` runs it in Magic in batch and writes
``build/layout/asdm_osc.gds``. Every transistor's W, L, fingers, row, nets
and gate side are one line of the table at the top of the script, so a
resize is an edit of that line, and the rows, channels and spine are placed
again from it. The core measures 101.4 um by 167.3 um (16961 um2, the
figure ``asdm_osc.area_um2`` of the sign-off run in 5.2).

5.1 Floorplan
-------------

The capacitor array is an 8 by 8 grid of 5.7 um units at an 8 um pitch, with
a 4.5 um gap at its middle row. It holds ``C1`` and ``C2`` of 13 units each
and ``C3`` of 4 units (5.3). The map below gives each unit, top row first
(``1``, ``2``, ``3`` for ``C1``, ``C2``, ``C3``, ``D`` for a dummy).

::

   D D D D D D D D
   D D 1 2 1 D D D
   D 1 2 1 2 1 2 D
   D 2 2 3 3 2 1 D
   D 1 2 3 3 1 2 D
   D 2 1 2 1 2 1 D
   D D D 1 2 1 D D
   D D D D D D D D

``C3`` holds the centre two by two. ``C1`` and ``C2`` alternate on a
checkerboard in which every unit has its mirror about the centre, except
one pair beside ``C3`` (fourth row, third column, against fifth row, sixth
column), which is split between them, because an odd count cannot be
mirrored. The split pair was chosen nearest the centre, so each centroid
lies 1.0 um from it (0.92 um along the rows and 0.44 um across them), on
opposite sides. Dummies fill the outer ring, the four corners of the inner
six by six, and one mirrored pair at the ends of its top and bottom rows.

The top plate of every unit is ``p``, so ``vdd``, ``vss`` and ``kick`` are
bottom plates on Metal5, and every dummy has both plates on ``vss``. The
placement of the other parts is listed below.

.. list-table::
   :header-rows: 1

   * - Part
     - Contents
     - Place
   * - ``p``
     - TopMetal1 straps along each row of units and down the two centre
       columns, leaving through the middle gap to its spine column
     - over the array
   * - bottom plates
     - Via4 and Via3 onto Metal3 lines of ``vdd``, ``kick`` and ``vss``
       under each row, which run to the spine
     - under the array
   * - dummy tops
     - TopMetal1 straps between neighbouring dummies, a ring open where
       ``p`` leaves and tied to ``vss`` at the lower right
     - array edge
   * - spine
     - one Metal4 column for every net on more than one channel half, with
       ``p`` between ``vdd`` and ``vss`` one empty column away from each,
       ``kick`` beyond ``vdd``, then ``a2``, ``a3``, ``bias_down``,
       ``bias_up``, ``dump``, ``nd``, ``nu``, ``y`` and ``yb`` beyond
       ``vss``
     - right of the array
   * - logic rows
     - ``inv1``, ``inv2``, the other inverters, steering switches and dump
       devices, PMOS row over NMOS row, with ``MP1`` beside ``MP2`` and
       ``MN1`` beside ``MN2`` and the devices on ``p`` next to the spine
     - below the array
   * - charge units
     - ``XMU1`` to ``XMU4`` in one row with a dummy at each end
     - below the logic rows
   * - discharge units
     - ``XMD1`` to ``XMD4``, 40 um long, stacked one to a row with a dummy
       at each end, so ``nd`` stays short
     - bottom

Every transistor keeps the generator's own guard ring, 0.6 um from its
neighbours and bridged on Metal1. Gates leave a row upwards and diffusions
and taps downwards on Metal2 stubs, except on ``MP2`` and ``MN1``, which
are drawn upside down. The gate of ``MP2`` and the drain of ``MN1`` then face
the channel between the two logic rows, where ``a1`` has a single Metal3
track at the foot of the upper half and no spine column (5.4). Each channel holds Metal3
tracks, and in every channel half that carries ``p`` a ``vss`` track runs on
each side of it. ``a2`` is the last track of every half it is on, and in
that channel five tracks lie between it and ``a1``, because ``a2`` swings
against ``a1`` and its coupling slows the first stage.

5.2 Results
-----------

``signoff run signoff/asdm_osc.toml -j 2 --out build/signoff/core`` gives
no DRC error in the kit's KLayout deck, an LVS match in netgen (58 devices
and 6 ports), a caught planted fault (``tests/faults/c3_lost_in_array.patch``
fails LVS) and the row ``hysteresis_step`` met at ``tt``, ``ss_cold`` and
``ff_hot``. One run took 68.2 s of user and 2.9 s of system CPU time
(41.8 s wall). The step ratio and the period from that run's
``osc`` testbench on the extracted core are listed below, next to the same
testbench on the schematic (``signoff sim signoff/asdm_osc.toml osc
--schematic -j 2 --out build/signoff/sch``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted
     - Rising
     - Falling
     - Schematic
     - Period, extracted
     - Period, schematic
     - Ratio
   * - ``tt``
     - 0.12316
     - 0.1216
     - 0.1247
     - 0.12399
     - 21.31 us
     - 20.02 us
     - 1.064
   * - ``ss_cold``
     - 0.12536
     - 0.1256
     - 0.1251
     - 0.12548
     - 25.86 us
     - 23.10 us
     - 1.119
   * - ``ff_hot``
     - 0.11980
     - 0.1180
     - 0.1216
     - 0.12075
     - 19.45 us
     - 18.54 us
     - 1.049

The row holds 0.11875 to 0.13125. The least margin is 0.00105 at ``ff_hot``,
against the lower limit, and the extracted ratios lie 0.0001 to 0.0010 below
the schematic's. The duty agrees with ``Iup/(Iup+Idown)`` taken from the two
ramp slopes of ``p`` within 0.0069 at ``tt``, 0.0029 at ``ss_cold`` and
0.0068 at ``ff_hot`` (0.0037, 0.0039 and 0.0071 on the schematic).

The plot ``doc/asdm_osc_layout.png`` is drawn from the GDS of this run by
``make layout-plot``.

5.3 Capacitor array for the parasitics at p
-------------------------------------------

Charge redistribution gives a step of ``C3*vdd/(C1 + C2 + C3 + Cp)``, where
``Cp`` is the rest of the capacitance at ``p``, and the period does not
depend on the total at ``p``. With ``C1`` and ``C2`` of 14 units, 4/32 of
``vdd`` was reached only with no ``Cp`` at all, and the gates of the first
stage (2.3) and the wiring of the array add 1.5 to 2.5 units. ``C1`` and
``C2`` are therefore 13 units each, so the same ``Cp`` completes about 32
units. ``C1`` and ``C2`` stay equal to keep the supply symmetry, and ``C3``
stays at 4 units. The three choices were simulated on the schematic with
the adopted first stage by ``signoff sim signoff/asdm_osc.toml osc
--schematic -j 2``, for 12 and 14 units with ``build/xschem/asdm_osc.spice``
edited by hand and restored afterwards (``--out build/signoff/sch12`` and
``build/signoff/sch14``). The step ratios are listed below.

.. list-table::
   :header-rows: 1

   * - ``C1``, ``C2``
     - ``tt``
     - ``ss_cold``
     - ``ff_hot``
     - Row
   * - 12 units
     - 0.13231
     - 0.13392
     - 0.12896
     - missed at ``tt`` and ``ss_cold``
   * - 13 units (adopted)
     - 0.12399
     - 0.12548
     - 0.12075
     - met
   * - 14 units
     - 0.11683
     - 0.11777
     - 0.11364
     - missed at every corner

At 13 units the ratios give an effective ``Cp`` of 2.3 units at ``tt``,
1.9 at ``ss_cold`` and 3.1 at ``ff_hot`` on the schematic, and 2.5, 1.9 and
3.4 on the extracted core. The schematic period at ``tt`` moved only from
20.00 us to 20.04 us between 12 and 14 units, as charge redistribution
predicts. The extracted step at ``tt`` lies 0.0018 below 0.125, and no
integer choice with ``C3`` at 4 units is nearer. The spread
between the corners, 0.0047 on the schematic, has not been split between
the gate capacitance at ``p`` and the loop. At ``ff_hot`` the rising step is
0.0034 (schematic) to 0.0036 (extracted) smaller than the falling one.

The extraction puts 61.4 fF of wiring on ``p`` (68.0 fF in the first cut
with 14 units), listed below by the net at its other side.

.. list-table::
   :header-rows: 1

   * - Net
     - Capacitance
   * - ``vss``
     - 41.9 fF
   * - ``vdd``
     - 13.2 fF
   * - ``kick``
     - 4.4 fF
   * - all others
     - 1.8 fF

About 1 fF of each unit's share is the fringe from its TopMetal1 top plate
onto the rim of its own bottom plate. That part grows ``C1``, ``C2`` and
``C3`` alike and leaves the ratio, which accounts for the shares on ``vdd``
and ``kick`` and about 13 fF of the ``vss`` share. The rest of the ``vss``
share, about 29 fF, is part of ``Cp``.

5.4 Short first-stage nodes
---------------------------

In the first cut ``a1`` ran on tracks in three channel halves and on a spine
column, and carried about 20 fF of wiring. The first stage charges it with
a few nA, so the extracted period was 23% longer than the schematic's at
``tt`` and 68% longer at ``ss_cold``. ``MP1`` and ``MP2`` now sit side by
side at the right of the PMOS row, beside the steering switch on ``p``, and
``MN1`` and ``MN2`` below them. With ``MP2`` and ``MN1`` drawn upside down,
all four ``a1`` pins face the channel between the two rows, and ``a1`` is
one Metal3 track 2.6 um long. The extracted wiring of the first-stage nodes
is listed below (from
``build/signoff/core/netlists/asdm_osc.spice`` of the run in 5.2, whose
total is the figure ``asdm_osc.wiring_fF``, 427.3 fF).

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring
     - Largest couplings
   * - ``p``
     - 61.4 fF
     - 0.35 fF to ``nu``, 0.22 fF to ``a2``, 0.17 fF to ``y``, 0.14 fF to
       ``a1`` (besides ``vss``, ``vdd`` and ``kick``)
   * - ``a1``
     - 4.6 fF
     - 2.0 fF to ``vss``, 1.3 fF to ``vdd``, 0.10 fF to ``a2``
   * - ``a2``
     - 18.3 fF
     - 6.9 fF to ``yb``, 5.6 fF to ``vss``, 2.4 fF to ``a3``

The extracted period is now 6.4% longer than the schematic's at ``tt``,
11.9% at ``ss_cold`` and 4.9% at ``ff_hot`` (5.2). ``a2`` keeps its spine
column and its tracks run beside those of ``yb``, and that pair is the
largest coupling left on the first two stages. A trial that put a quiet
track (``vdd``, ``vss`` or ``dump``) beside ``a2`` in each half cut that
coupling from 6.9 fF to 1.9 fF and changed the extracted periods by less than
0.5%, but lowered the step ratio at ``ff_hot`` from 0.11980 to 0.11917
(``signoff run signoff/asdm_osc.toml -j 2 --out build/signoff/try``), so it
was not kept.

5.5 Guard ring on the gate (pSD.i, pSD.j)
-----------------------------------------

The first run had 15 errors of pSD.i and 20 of pSD.j. Without a bottom poly
contact the kit's generator puts the guard ring 0.22 um below the gate, so
the ring's implant comes within 0.3 um of it. The ring is now drawn with
``set_y_to_guard 0.45``.

5.6 Abutted rings and poly contacts (M1.b, M2.b, V1.b, Cnt.b, NW.b)
--------------------------------------------------------------------

Units abutted on their fixed boxes shared a ring side, and where the two
units differed in height their ring contacts overlapped out of step (36
errors of Cnt.b, 2 of NW.b). The rings are now 0.6 um apart, which keeps
the wells merged, and are bridged on Metal1. On units narrower than
0.5 um, or shorter than the poly contact, the generator put the poly
contact 0.095 um from the Metal1 and Metal2 of the diffusion contacts (50
errors of M1.b, 24 of M2.b, 20 of V1.b). Every unit is now drawn with
``gate_to_polycont 0.35``.

5.7 Metal1 area of narrow contacts (M1.d)
-----------------------------------------

The diffusion contacts of the 0.3 um wide units have 0.3 um by 0.21 um of
Metal1, 0.063 um2 against 0.09 um2 (40 errors). The script grows that
Metal1 0.2 um away from the poly contact (downwards, or upwards on a unit
drawn upside down) on every unit narrower than 0.42 um.

5.8 Copies refused and a stale GDS
----------------------------------

Magic refuses a second copy of a cell exactly over the first, and the
identical discharge units were all generated at one point, so the script
stopped. Each row is now generated at a height of its own before the rows
are stacked. That failed run left the previous GDS in place, and LVS
matched a layout that the script no longer drew. ``make layout`` now
deletes the GDS before Magic runs and fails unless Magic reports the drawn
core.

5.9 Coupling from y into p
--------------------------

A first floorplan put the rows under the array, with every net on long
tracks to a spine beside it. It extracted 8.3 fF from ``p`` to ``y``, whose
edge comes with each kick and in its direction, and the step ratio read
0.1200 at ``tt``. The rows now end at the spine with the devices on ``p``
next to it, and ``p`` keeps at most 0.5 fF to every signal other than
``kick``.

5.10 Old first stage still drawn
--------------------------------

After the first stage was resized (2.3), the script still drew ``MP1``
0.5u/1u over the stack of four NMOS and the old second stage, and LVS
reported 15 NMOS in the layout against 12 in the schematic. The device
table now holds ``MP1`` 2.5u/1u, one ``MN1`` 0.4u/12u, ``MP2`` 0.3u/0.2u
and ``MN2`` 0.15u/0.4u, and the rows are placed again from it. The first
build with those lines left only the areas of ``C1`` and ``C2`` unmatched in
LVS, until the array map followed the 13 unit schematic.

5.11 Pins of a1 meeting on one track (V2.b, M2.a)
-------------------------------------------------

With ``a1`` on a single track, two of its pins, one from each logic row,
landed 0.26 um apart, and their two Via2 broke V2.b (1 error). A first fix
joined any pin within 0.6 um of another of its net to that pin's via with a
strip of Metal2 as wide as the via pad, and DRC found 10 errors of M2.a.
The one examined was a step of 0.1 um by 0.15 um where the strip met a stub
0.51 um from the via. Pins of one net closer than 0.51 um
on a track now share one via, and their pads are merged into one
rectangle.

5.12 Planted fault no longer applied
------------------------------------

The planted fault changed the division that found the centre of the
checkerboard rule, which the array map replaced, so the patch no longer
applied. It now changes the map's symbol table to read ``3`` as ``C1``, so
the four centre units are drawn as ``C1`` and ``kick`` drives no capacitor,
and LVS reports two parallel groups of ``cap_cmim`` in the layout against
three and ``kick`` unmatched.

5.13 Hysteresis step below its row
----------------------------------

With ``C1`` and ``C2`` of 14 units and the first-cut first stage, the step
ratio read 0.1200 (``tt``), 0.1199 (``ss_cold``) and 0.1186 (``ff_hot``) on
the schematic and 0.11877, 0.11862 and 0.11662 extracted, so the row was met
only at ``tt``, by 0.00002. The schematic alone left 0.0011 at ``ss_cold``
and missed the row at ``ff_hot``, so no layout could hold it. The cause is
the capacitance at ``p`` outside the array, which the resized first stage
raised by 23 fF to 40 fF. With the adopted first stage and 14 units the
schematic reads 0.11364 to 0.11777 (5.3). The array is now 13, 13 and 4
units, and the row is met at every corner (5.2).

Trials on the first cut showed how the layout moves the step. An extraction
without the dummies put 4 fF less on ``vss``, one without the ``vss``
shields in the channels 3.5 fF less, a full mesh of ``p`` straps added
4.5 fF and a spine column beside ``p`` another 4.6 fF, so the mesh is two
columns and ``p`` is one column from its spine neighbours. Moving the spine
columns and tracks of ``nu`` and ``nd`` away from ``y`` and ``kick`` lowered
the step ratio by 0.0035 at ``tt`` and 0.0029 at ``ss_cold``, because the
edges of ``y`` and ``kick`` push ``nu`` and ``nd`` in the direction of the
step, so that move was not kept. Cutting the coupling of ``a1`` to ``a2``
from 10.2 fF to 1.2 fF raised the ratio by 0.0009 at ``tt`` and 0.0028 at
``ss_cold``, so the step also depends on how fast the first stage switches.
Such changes move the step by up to about 0.003, against the 0.00105 left
at ``ff_hot``.

6. Crossings of the ranges
==========================

Each block's shortest testbench, the whole macro and the drawn core were run
once at four crossings of the specification's ranges, by ``make
crossings`` (the macro and the core extracted, the oscillator's own
testbench on the schematic with ideal bias). The crossings are listed below.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_high``
     - ``ss``
     - 0.65 V
     - 0 C
     - ``wcs``
   * - ``ff_hot_low``
     - ``ff``
     - 0.55 V
     - 70 C
     - ``bcs``
   * - ``ss_passive_bcs``
     - ``ss``
     - 0.55 V
     - 0 C
     - ``bcs``
   * - ``ff_passive_wcs``
     - ``ff``
     - 0.65 V
     - 70 C
     - ``wcs``

The figures are listed below. The macro runs at FREQ 6 and BAL 16, so its
frequency is untrimmed.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold_high``
     - ``ff_hot_low``
     - ``ss_passive_bcs``
     - ``ff_passive_wcs``
   * - macro duty swing, +-10 mV
     - 0.542
     - 0.385
     - 0.537
     - 0.402
   * - macro frequency at zero input, kHz
     - 39.55
     - 59.12
     - 46.84
     - 43.20
   * - core ``step_ratio``
     - 0.1257
     - 0.1198
     - 0.1243
     - 0.1218
   * - oscillator loop delay, % of the period
     - 6.9
     - 2.9
     - 17.1
     - 1.7
   * - first stage at trip over ``Ic``
     - 2.41
     - 12.8
     - 0.566
     - 23.7
   * - ``p`` from the nearer rail, V
     - 0.217
     - 0.183
     - 0.169
     - 0.198
   * - OTA ``Gm``, nS
     - 665
     - 477
     - 652
     - 502
   * - OTA noise, uVrms
     - 6.78
     - 7.88
     - 6.80
     - 7.72
   * - bias ``Ic/Im``
     - 2.424
     - 2.450
     - 2.416
     - 2.449
   * - bias drift of ``Ic/Im`` from 27 C, %
     - -0.08
     - 0.56
     - -0.11
     - 0.53

No block stopped working at a crossing, and every row that these
testbenches feed (``function``, ``hysteresis_step`` and the stretch rows of
the blocks) holds there. The lowest margins are the core's step at
``ff_hot_low`` (0.1198 against 0.11875) and the OTA's noise at
``ff_hot_low`` (7.88 uVrms against 8). The macro's frequency at fixed codes
spans 39.6 kHz to 59.1 kHz. The trim itself runs at 0.6 V and 27 C. On
the extracted core (the ``osc`` testbench of the sign-off) the first stage
carries at least 0.594 ``Ic`` at its trip point and ``p`` keeps at least
0.167 V from either rail at these crossings. The first stage's average
current, budgeted at ``tt`` alone, reaches 181 nA at ``ff_passive_wcs``.

6.1 Crossings with every block extracted
----------------------------------------

``make crossings`` was run again once the OTA and the bias block were drawn,
with every block of the macro from its folded extraction and the bias
block's down loop damped (3.22). The figures are listed below, with the
first table's order of crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ss_cold_high``
     - ``ff_hot_low``
     - ``ss_passive_bcs``
     - ``ff_passive_wcs``
   * - macro duty swing, +-10 mV
     - 0.542
     - 0.386
     - 0.537
     - 0.404
   * - macro frequency at zero input, kHz
     - 39.65
     - 59.24
     - 46.95
     - 43.26
   * - macro offset at FREQ 6, BAL 16, mV
     - 0.25
     - 0.49
     - 0.68
     - 0.30
   * - core ``step_ratio``
     - 0.1254
     - 0.1196
     - 0.1235
     - 0.1215
   * - oscillator loop delay, % of the period
     - 10.7
     - 4.5
     - 24.1
     - 2.4
   * - first stage at trip over ``Ic``
     - 2.66
     - 23.2
     - 0.594
     - 48.5
   * - ``p`` from the nearer rail, V
     - 0.216
     - 0.183
     - 0.167
     - 0.199
   * - OTA ``Gm``, nS
     - 665
     - 478
     - 654
     - 503
   * - OTA noise, uVrms
     - 6.79
     - 7.88
     - 6.81
     - 7.73
   * - bias ``Ic/Im``
     - 2.424
     - 2.446
     - 2.416
     - 2.445
   * - bias drift of ``Ic/Im`` from 27 C, %
     - -0.07
     - 0.44
     - -0.10
     - 0.43

Again no block stopped working at a crossing, and ``function``,
``hysteresis_step`` and the blocks' stretch rows hold. The oscillator's own
testbench runs on its extracted core here, so its loop delay is longer than
in the first table, which took the schematic with ideal bias. The lowest
margins are the same two as before: the core's step at ``ff_hot_low``
(0.1196 against 0.11875) and the OTA's noise there (7.88 uVrms against 8).
The first stage's average current, budgeted at ``tt`` alone, reaches
181 nA at ``ff_passive_wcs`` as before, which the stretch row
``osc_first_stage`` of ``benches/crossings.toml`` prints as missed there.

7. Model
========

The real-number model (``model/asdm.sv``) and its testbench run in Icarus
13.0 and Verilator 5.046. The failures below were met while writing them.

7.1 Codes read as unknown in Icarus
-----------------------------------

In the first Icarus run ``y`` never left its start, and the model reported
a charge current of 11.9 nA as not positive although ``freq`` and ``bal``
were driven. ``$isunknown`` of the concatenation ``{freq, bal}`` returns 1
in Icarus 13.0 for known values. Each code is now tested on its own, and an
unknown code has its own message.

7.2 Case on a string in Icarus
------------------------------

A ``case`` on the parameter name compiled without a message, but every
comparison stopped with ``VVP ERROR: %cmp/u operand width mismatch`` and no
value was stored, so the load stopped on ``iref_fit`` being zero. The names
are matched by an ``if`` chain. Icarus also refuses function ports other
than inputs and has no associative arrays.

7.3 Values with trailing characters
-----------------------------------

``$sscanf`` with ``%f`` takes ``1.2x`` as 1.2 in both simulators, and
Verilator returns -1 rather than 1 when the text ends after the first
conversion. A value is therefore scanned with a sentinel word appended and
must yield exactly the number and the sentinel.

7.4 Run times
-------------

Verilator's default ``-Os`` spent 21.9 s of user CPU on the build, almost
all of it on its own runtime library. The build passes ``-O0``, which takes
15.1 s. The CPU of the model's runs (user and system), measured with
``/usr/bin/time`` on ``tests/cases/model_tt.par`` at FREQ 6 and BAL 16, is
listed below. The machine was shared, and three runs of the tone record took
8.8 s to 14.6 s.

============================================== ===============
Run                                            CPU
============================================== ===============
Icarus compile                                 0.01 s
DC point of 20 periods, Icarus (``dc_point``)  0.02 s
2 s record, 10 Hz 20 mVpp tone, Icarus, edges  8.8 s to 14.6 s
2 s record, same input, Verilator ``-O0``      9.6 s to 10.5 s
Verilator build, ``-O0``                       16.7 s
``make model-check`` (18 tests)                16.2 s
============================================== ===============

At one DC point both simulators give the same half periods to within
1e-9. Over the 2 s tone record the edge times differ by at most 1 fs,
from the rounding of each delay to the time precision.

7.5 Fit from block runs
-----------------------

The ``model`` bench (``benches/model.tcl``) fits every parameter at the
run's corner from runs of the three cells, then compares the model with the
whole macro. The block runs are listed below in the order they are made.

* The trip point of the first stage, from a DC sweep of a copy of the core
  whose sources are off (``benches/model_osc.spice``), where its ``y``
  crosses ``vdd/2``.
* The core on bench mirrors at four pairs of unit currents (1.0 and 1.0,
  1.5 and 0.5, 0.5 and 1.5, 0.7 and 0.7 times the source block's unit), one
  cycle each. ``Q = c3*vdd + Iup*tau_up + Idown*tau_down`` is fitted to the
  eight half periods by least squares. The run at equal currents also gives
  the mean of ``p`` in each phase.
* The bias block feeding copies of the four charge units, held at the mean
  of ``p`` in the charge phase, and of the four discharge units, held at
  its mean in the discharge phase (``benches/model_blocks.spice``), at BAL
  0, 8, 16, 24 and 31 with FREQ 6 and at FREQ 0, 3, 6, 9, 12 and 15 with
  BAL 16. Straight lines in the codes are fitted to them.
* The OTA fed by the bias block, swept from -15 mV to +15 mV with its
  output at either mean, and once more at FREQ 15. The transfer is the
  cubic of the two phases' mean, and the shift is half their difference.
* ``.noise`` of the OTA and the source copies together, read at a node
  that carries ``i + (Iup - Idown)/2``, referred to the input and
  integrated from 0.5 Hz to 30 Hz.

The figures of the fit, printed by ``signoff sim signoff/asdm.toml model
--corner tt,ss_cold,ff_hot`` (``make model-params``), are listed below. The
largest residue of the code lines is 0.014% of ``Iup + Idown`` and that of
the OTA's cubic 0.0034% of its full-scale current.

=========================== ========= ========= =========
Figure                      tt        ss_cold   ff_hot
=========================== ========= ========= =========
trip point (V)              0.293     0.244     0.370
mean of p, charge (V)       0.2558    0.2095    0.3306
mean of p, discharge (V)    0.3294    0.2758    0.4078
Gm at FREQ 6 (nS)           621.1     668.5     517.3
c3 (fF)                     210.3     257.5     186.7
tau_up, tau_down (ns)       230, 193  320, 644  79, 96
residue of Q (%)            0.61      3.35      1.02
noise, 0.5 to 30 Hz (uV)    8.18      7.89      8.94
=========================== ========= ========= =========

The charge fit is poorest at ``ss_cold``, where the delays are longest and
depend most on the ramp rate. It sets the frequency only, because the duty
does not depend on ``Q``.

7.6 Currents at the trip point missed the agreement at ff_hot
-------------------------------------------------------------

The first fit held the source copies and the OTA's output at the trip
point, and took the OTA's ``Gm`` to scale with FREQ like the sources. The
``model`` bench gave a duty error of 0.0091 at ``tt``, 0.0068 at
``ss_cold`` and 0.0164 at ``ff_hot``, against 0.01. At ``ff_hot`` the
model's slope was 2% above the transistors' at FREQ 6 and 4.5% above at
FREQ 13, and its duty at zero input 0.0055 high.

``p`` never sits at the trip point. It ramps from ``H`` below it up to it
while it charges and from ``H`` above it down to it while it discharges,
so the mean of ``p`` is 37 mV (``tt``) below the trip point in one phase
and 37 mV above it in the other. The output conductance of the OTA and of
the sources therefore raises both phases' currents, which lowers the slope
``Gm/(Iup + Idown)``. The tail also follows FREQ less than the sources do.

Each source is now held at the mean of ``p`` in its own phase, the OTA is
swept at both means, and its ``Gm`` has its own FREQ law from a sweep at
FREQ 15. The model carries the OTA's shift (0.16 nA to 0.18 nA) in either
phase. The error became 0.0008 at ``tt``, 0.0038 at ``ss_cold`` and 0.0055
at ``ff_hot``, and 0.0011, 0.0042 and 0.0040 once the whole-macro records
started as section 4.8 describes.

What remains at ``ff_hot`` is a nearly even +0.0028 to +0.0040 over all
six points, about 0.09 nA of net leakage out of ``p`` that the model does
not carry. The core on bench mirrors shows 0.0035 to 0.0047 of the same sign
at ``ff_hot``, but 0.011 at ``ss_cold``, which the macro does not show, so
those runs are not used to correct the model.

7.7 Code sweeps of the bias block
---------------------------------

Every operating point of the bias block at a new code needs gmin stepping,
about 0.6 s. A DC sweep through the codes, with each code pin a behavioural
source of one sweep level, fell back to gmin stepping at 45 of 48 steps and
took 35 s against 28 s for separate operating points. Ramping each bit over
a tenth of a code in steps of 0.05 avoided most fallbacks but still cost
0.26 s a code. The bench therefore takes eleven operating points at the
codes listed in 7.5, which a line fits with the residue given there.

7.8 Tone record
---------------

A tone stepped every 1 us made the 2 s record cost 10.7 s to 14.8 s of CPU
at ``tt``. It is stepped every 10 us, which moves it by at most 6.3 uV
between steps and cost 6.5 s. The SNDR of the model alone was 72.75 dB with
1 us steps and 72.74 dB with 10 us steps, on the ``tt`` parameters at FREQ 7
and BAL 15. One ``model`` run costs about 55 s of CPU a corner, of which the
six whole-macro records take 33 s.

7.9 Model figures
-----------------

The figures of the ``model`` bench at each corner are listed below, from
``signoff sim signoff/asdm.toml model --corner tt,ss_cold,ff_hot`` on
commit 930e173, whose records start as section 4.8 describes. The SNDR
holds the model's own error over the band and the noise estimate of
section 7.5 added as power. The model alone gives 71.1 dB to
76.4 dB, so the noise sets the figure.

=========================== ========= ========= =========
Figure                      tt        ss_cold   ff_hot
=========================== ========= ========= =========
duty_error                  0.00110   0.00417   0.00402
sndr_db, noise estimated    58.57     58.78     57.90
sndr_db, model alone        72.74     71.10     76.38
slope_per_v, model          24.32     26.65     20.16
trim on the model, FREQ     7         14        4
trim on the model, BAL      15        14        15
=========================== ========= ========= =========

The trim on the model runs at the corner's own supply and temperature, not
at 0.6 V and 27 C, so its FREQ codes differ from those of the ``trim``
bench. The planted fault ``ota_mirror_area`` draws the OTA's output mirror
at 3u/3u instead of 30u/30u. The ``ota`` deck, run by hand in ngspice on
the patched schematic netlist, gave 31.7 uV, 30.6 uV and 34.7 uV of noise
at ``tt``, ``ss_cold`` and ``ff_hot`` against 7.10 uV, 6.80 uV and 7.72 uV,
with ``Gm`` unchanged, so of the gating rows only the model's SNDR can see
it. In the sign-off of commit 930e173 the fault gave an SNDR of 46.09 dB to
47.19 dB and failed ``sndr`` at every corner. With the OTA drawn, the patch
writes the slip into its layout script too (9.5), and the clean-clone run
of 51c9ac3 gave 45.96 dB to 47.03 dB.

The in-band noise of the OTA, the sources and the bias, 8.18 uV, 7.89 uV
and 8.94 uV, exceeds the plan's 8 uV at ``tt`` and ``ff_hot``. The sources
and the bias add about 4 uV to the OTA's own 7.1 uV to 7.7 uV. The SNDR
still meets its 54 dB stretch row, and the excess stays open in
``signoff/pending``.

8. Devices beyond the model cards' range
========================================

The ``sg13_lv`` model cards state a valid range of L from 0.13 um to 10 um
and of W from 0.15 um to 10 um, in the header of each model of the kit's
low-voltage MOS parameters. Counted per finger (W/ng), 102 of the macro's
180 MOS devices lie beyond it: all 28 of the OTA, 66 of the 124 in the bias
block and 8 of the 28 in the core. Every one of them is beyond it in length
only. Since the OTA's output mirror was redrawn as three 10 um fingers, no
finger is wider than 10 um.

Long gates stay single gates. The model carries the halo implant's
threshold term smoothly on in ``1/L``: at ``tt`` a 0.8 um wide NMOS diode at
equal ``I*L/W`` sits at 291, 274, 261 and 252 mV for L = 10, 30, 75 and
150 um. Fifteen 10 um units in series sit at 293 mV, 41 mV above one
150 um gate, so a stack is another device and not a safe copy, and it
costs 2.6 times the simulation. The stacks of 30 um to 60 um units in the
bias block are the design's own choice (3.8, 3.14, 3.15), not a
replacement for longer gates.

The operating points below come from one ``.op`` of the three blocks on
the schematic at ``tt``, run with ``signoff sim --schematic --corner tt``
from a deck outside the repository: the blocks connected as in the top
cell, ``iref`` at 10 nA, both inputs at 0.1 V, FREQ 6, BAL 16, and ``p``
held at ``vdd/2``, beside the 0.293 V trip point. The first stage and the
dump stack therefore show their currents at that instant, not their
averages over a cycle. Voltages are magnitudes. A stack in series gives
the gate-to-source voltage of its lowest unit, the drain-to-source voltage
of the whole stack, and ``gm/Id`` from its lowest unit to its highest. A
``gm/Id`` near 30 /V is weak inversion. The devices are listed below,
identical units on one line.

.. list-table::
   :header-rows: 1
   :widths: 26 14 11 11 8 8 22

   * - Devices
     - Finger W/L, fingers
     - ``Vgs`` (mV)
     - ``Vds`` (mV)
     - ``Id`` (nA)
     - ``gm/Id`` (1/V)
     - Why that long
   * - OTA tails ``XMTA1`` to ``XMTA4``, ``XMTB1`` to ``XMTB4``
     - PMOS 5u/20u
     - 265
     - 222
     - 2.58
     - 30.7
     - flicker noise, area grown at fixed W/L so that ``Gm`` and the
       headroom stay (1.3)
   * - OTA inputs ``XMA1`` to ``XMA5``, ``XMB1`` to ``XMB5``
     - PMOS 10u/20u
     - 278
     - 124
     - 2.06
     - 32.1
     - flicker noise and offset, area at fixed W/L (1.3)
   * - OTA loads ``XMLP``, ``XMLN`` and copies ``XMSP1`` to ``XMSP3``,
       ``XMSN1`` to ``XMSN3``
     - NMOS 0.8u/150u
     - 254
     - 254 to 300
     - 10.2 to 10.3
     - 14.9
     - output resistance, since 3u/40u gave ``Gm*rout`` of 50 through
       barrier lowering (1.2), and 120 um2 for offset and noise
   * - OTA output mirror ``XMPD``, ``XMPO``
     - PMOS 10u/30u, 3
     - 304
     - 300 to 304
     - 30.8
     - 28.2
     - flicker noise, 900 um2 at fixed W/L (1.3)
   * - first stage ``XMN1``
     - NMOS 0.4u/12u
     - 300
     - 70
     - 58.1
     - 11.6
     - one long gate has a lower threshold than a stack of shorter ones,
       and a wide, long device shifts least at ``ss`` (2.3)
   * - down units ``XMD1`` to ``XMD4`` (core) and down diode ``XMD``
       (bias)
     - NMOS 0.3u/40u
     - 181
     - 295 to 300
     - 3.16
     - 22.9
     - the diode sits at 0.18 V at ``tt`` and 0.10 V at ``ff_hot``, so a
       unit at 0.3 V copies it closely (2.2, 3.8)
   * - dump stack ``XMDN1`` to ``XMDN3``, in series
     - NMOS 0.15u/15u
     - 323
     - 323
     - 14.3
     - 7.4 to 16.1
     - holds ``dump`` near the level of ``p`` while it sinks the dumped
       charge current
   * - ``iref`` diode ``XMRA`` to ``XMRF``, six in series
     - NMOS 0.3u/30u, 4
     - 253
     - 253
     - 10.2
     - 11.3 to 25.4
     - at least 4 Ut at ``ff_hot`` (182 mV, 3.8), and a drift of 0.3% from
       27 C to 70 C (3.14)
   * - its quarter copy ``XMCA`` to ``XMCF``, six in series
     - NMOS 0.3u/30u
     - 253
     - 329
     - 2.57
     - 11.3 to 25.4
     - one finger of the ``iref`` diode
   * - ``pref`` diode ``XMP`` and FREQ legs ``XMPF``, ``XMPF0`` to
       ``XMPF3``
     - PMOS 0.15u/24u, 32, 27 and 1 to 8
     - 271
     - 271 to 407
     - 0.08 to 2.56
     - 31.5
     - one finger is one FREQ step, at least 4 Ut at ``ff_hot`` (140 mV),
       and 24 um rather than 16 um for the drift at ``ff_hot`` (3.14)
   * - ``nim`` diode ``XMNA`` to ``XMNF`` and its copies ``XMXA`` to
       ``XMXF``, ``XMQA`` to ``XMQF``, six in series each
     - NMOS 0.3u/30u
     - 254
     - 254 to 346
     - 2.59 to 2.62
     - 11.3 to 25.3
     - at least 4 Ut at ``ff_hot`` (180 mV, 3.8), and a drift of 0.16% in
       six units against 2.45% in three narrower ones (3.14)
   * - tail diode ``XMT``
     - PMOS 5u/20u
     - 265
     - 265
     - 2.58
     - 30.7
     - one OTA tail unit at ``Im/4``
   * - ``pbal`` diode ``XMB`` and BAL legs ``XMBU``, ``XMBD``, ``XMB0`` to
       ``XMB4``
     - PMOS 0.15u/16u, 37, 30, 29 and 1 to 16
     - 254
     - 254 to 344
     - 0.07 to 2.60
     - 32.1
     - one finger is one BAL step, at least 4 Ut at ``ff_hot`` (128 mV,
       3.8)
   * - amplifier load ``XMALA`` to ``XMALC``, ``XMAOA`` to ``XMAOC``,
       three in series a side
     - NMOS 0.15u/30u
     - 166
     - 166 to 181
     - 0.68
     - 19.0 to 28.0
     - the density of the down diode, so that ``amp_mirror`` sits near
       ``bias_down`` (3.8)
   * - half-supply divider ``XMH1A``, ``XMH1B``, ``XMH2A``, ``XMH2B``, two
       in series a side
     - PMOS 0.15u/16u
     - 300
     - 300
     - 0.15
     - 28.3 to 31.3
     - two equal diodes, each in its own well, set ``half_vdd`` from
       0.15 nA (3.8)
   * - fold diode ``XMFA`` to ``XMFC`` and its copy ``XMMA`` to ``XMMC``,
       three in series each
     - NMOS 0.3u/60u
     - 256
     - 256 to 330
     - 3.12 to 3.15
     - 10.8 to 20.8
     - at least 4 Ut at ``ff_hot`` (186 mV, 3.8), and three 60 um units in
       place of six 30 um units, which stopped the start-up transient (3.15)
   * - start-up discharge ``XMZA`` to ``XMZD``, four in series
     - NMOS 0.3u/30u
     - 253
     - 0.1
     - 0.02 or less
     - off
     - about 0.4 ``iref`` discharges ``start`` during the supply ramp
       (3.17), off afterwards

The kit characterises neither flicker noise nor mismatch beyond 10 um of
length, so the OTA's in-band noise, the untrimmed offset and the mismatch
samples of the trim rest on the model's extrapolation there. The
datasheet says so in section 6.

9. OTA layout
=============

The OTA ``asdm_ota`` is drawn by ``layout/asdm_ota.tcl`` in thirteen rows
from top to bottom: the doublet input row, the tail row, ten rows of one
150 um load each, and the PMOS output mirror. Every unit is a kit generator
cell with its own guard ring, and the rings of a row are bridged on Metal1.
Gates, diffusions and taps leave on Metal2 stubs to Metal3 tracks in the
channels between rows, and nets that reach more than one channel run on
Metal4 spine columns east of the rows. The cell measures 296.1 um by
133.7 um, with its lower left corner at the origin. The 150 um gates are
single long gates, one to a row, which leaves about 140 um by 75 um empty
west of the loads.

9.1 Matching
------------

The table below gives the order of each matched group, left to right or
top to bottom (``D`` a dummy with gate, source and drain on its rail).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Group
     - Order
   * - input units
     - D, XMA1, XMB2, XMB3, XMB1, XMA5, D, XMA2, XMA3, XMB4, XMA4, XMB5, D
   * - tail units
     - D, A, B, B, A, A, B, B, A, D, drawn gate side down and shifted by
       half a unit
   * - loads, one to a row
     - D, SP1, SN1, SN2, LP, LN, SP2, SP3, SN3, D
   * - output mirror
     - D, PD, PO, PO, PD, PD, PO, D, in 10 um fingers

Five ``inp`` and five ``inn`` units cannot share a centroid on ten equal
slots, because the slot sums are odd, so a dummy takes the centre slot and
both sides sit at slot 6 of 11. The loads keep both sides' centroids at the
middle of the stack with the diodes beside it, so each load diode sits 2/3
of a pitch from its copies' centroid. The mirror's three and three fingers
leave the centroids of ``XMPD`` and ``XMPO`` 1/3 of a pitch apart.

9.2 Pins
--------

Every port is labelled on the metal that reaches the cell edge. The table
below lists them in cell coordinates (um).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Shape
     - Edge
   * - ``inp``
     - Metal4
     - x 140.96 to 141.36, y 131.54 to 133.69
     - north
   * - ``inn``
     - Metal4
     - x 146.96 to 147.36, y 132.34 to 133.69
     - north
   * - ``out``
     - Metal4
     - x 294.66 to 295.06, y 0 to 85.82
     - south
   * - ``bias_tail``
     - Metal4
     - x 0 to 0.4, y 9.89 to 101.38
     - west
   * - ``vdd``
     - Metal5
     - y 122.05 to 124.05, full width
     - west and east
   * - ``vss``
     - Metal5
     - y 58.48 to 60.48, full width
     - west and east

Metal5 carries only the two rails.

9.3 Bandwidth of Gm
-------------------

The row of ``signoff/asdm_ota.toml`` holds the -3 dB frequency of ``Gm``
from ``.ac`` (``benches/ota_ac.sp``), with the output held at ``vdd/2``, at
100 times the 30 Hz band or more. The table below compares the extraction
(``signoff run signoff/asdm_ota.toml``) with the schematic
(``signoff sim signoff/asdm_ota.toml ota_ac --schematic``).

.. list-table::
   :header-rows: 1

   * - Corner
     - -3 dB, extracted
     - -3 dB, schematic
     - Gm at low frequency, extracted
   * - ``tt``
     - 7.12 kHz
     - 7.97 kHz
     - 600.2 nS
   * - ``ss_cold``
     - 7.69 kHz
     - 8.62 kHz
     - 653.7 nS
   * - ``ff_hot``
     - 6.52 kHz
     - 7.28 kHz
     - 503.2 nS

At ``tt`` the load diode's ``gm`` of 149 nS against four 0.755 pF gates
puts a pole at 7.9 kHz at ``sum_p``, and the mirror diode's 841 nS against
6.0 pF one at 22 kHz at ``mirror``. The ``sum_n`` half passes both poles and
the ``sum_p`` half only the first, which estimates 7.3 kHz against the
7.97 kHz simulated. The drawing adds 347, 333 and 299 fF at ``sum_p``,
``sum_n`` and ``mirror``, which explains the drop of about 11%. ``Gm`` is
flat at 600 nS up to 100 Hz, with 0.3 degrees of phase at 30 Hz.

9.4 Failures met
----------------

- A centroid shared by five ``inp`` and five ``inn`` units does not exist
  on ten slots. A centre dummy was added.
- With the input and tail rows at the same unit pitch, their diffusion
  stubs met at the same x in the shared channel. The tail row is shifted by
  half a unit.
- Moving a selected area in Magic moved the paint and labels but not the
  generator cells, and the cell came out 265.9 um tall. The cells are moved
  one by one, and the script stops if the corner is not at the origin.
- Magic moved an inner net label from Metal3 onto a Via2. Labels sit
  0.18 um west of the first via of their track.
- The ``out`` spine column touched both the east and the south edges. The
  supply rails reach 1 um past the spine, so only they touch the east
  edge.

9.5 Faults
----------

The layout fault ``ota_input_gate`` puts the gate of ``XMA3`` on ``inn`` in
the script. LVS catches it (nine devices on one side in the layout, eight in
the schematic). The two circuit faults of the macro write their slip into
the schematic and the script alike, so the drawn OTA still matches and only
the row they aim at sees them. In copies with them applied, LVS matched, DRC
was clean and ``gm_bandwidth`` was met, and the macro's rows with the drawn
OTA gave the figures below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Row
     - ``tt``
     - ``ss_cold``
     - ``ff_hot``
     - Limit
   * - ``ota_tail_width``
     - ``duty_slope``
     - 13.35 /V
     - 14.48 /V
     - 11.54 /V
     - 15 to 30 /V
   * - ``ota_mirror_area``
     - ``sndr``
     - 46.76 dB
     - 47.03 dB
     - 45.96 dB
     - at least 50 dB

10. Bias block layout
=====================

The bias block ``asdm_bias`` is drawn by ``layout/asdm_bias.tcl`` as columns
of flat kit units, each in its own guard ring, with vertical Metal3 tracks
between the columns and a Metal4 band under the Metal5 supply rails. From
west to east the columns hold the reference stacks, the mirrors, the FREQ
array, the logic, the two BAL columns and the loads. The block measures
295.4 um by 226.6 um.

10.1 Matching
-------------

The FREQ units (0.15u/24u on ``pref``) fill one column of 74 units with a
dummy at each end, and the BAL units (0.15u/16u on ``pbal``) two columns of
127 units with five dummies. Each leg is placed in mirrored pairs about the
array's centre, so every leg's centroid lies within 0.02 of a row of the
centre except the single units: ``XMPF0`` is half a row off, and ``XMB0``
half a column and half a row, with the spare dummy as its mirror. The
reference stack and its copies sit side by side in one orientation. Stacks
alternate drain and source, so every inner node stays on one side, and long
gates stay single gates. The capacitors are plain ``cap_cmim`` units.

10.2 Down loop and pins
-----------------------

The loads column is the east column. In the macro it lies under the
oscillator core's bias columns, and the BAL array beside it keeps ``xdown``
short. The down loop and the up diodes sit at its top, with ``bias_down``
and ``bias_up`` on its east side only, so each stays on one track up to its
pin at the north-east corner. ``CDC`` takes its bottom plate to the east
channel on Metal4, and a well on a signal net is tapped on that net's side.
Every device on ``start`` sits beside ``CST``, and ``start_b`` runs in the
west channel of the loads with a ``vss`` shield. The wiring at ``tt`` is
110.6 fF on ``xdown``, 45.2 fF on ``bias_down`` and 87.8 fF on
``amp_mirror``, 3562 fF over the block. The pins are listed below in cell
coordinates (um).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - ``bias_down``
     - Metal4
     - north edge, x 293.04 to 293.44
   * - ``bias_up``
     - Metal4
     - north edge, x 291.44 to 291.84
   * - ``bias_tail``
     - Metal4
     - west edge, y 225.48 to 226.08
   * - ``iref``
     - Metal4
     - south edge, x 6.2 to 6.6
   * - ``bal0`` to ``bal4``, ``freq0`` to ``freq3``
     - Metal4
     - south edge, centres at x 131.32, 132.92, 133.72, 134.52, 135.32,
       136.12, 136.92, 137.72 and 138.52
   * - ``vss``, ``vdd``
     - Metal5
     - rails at y 28.7 to 30.7 and 31.7 to 33.7, full width

10.3 Failures met
-----------------

- Via1 was painted on terminals that the generator already covers with
  Metal2 and its own vias, which gave 286 V1.b errors. Via1 is placed on
  the guard-ring taps only.
- The first drawing added 218 fF on ``xdown`` and 79 fF on ``bias_down``,
  and the step overshot 39.7% and settled in 151.6 us at ``tt``. The down
  loop was gathered under the north pins with the BAL array beside it,
  array gates leave on the ``vdd`` side, and ``xdown``, ``bias_down``,
  ``amp_mirror`` and ``fold`` get an empty slot on either side. The
  overshoot that remained was the loop's own (3.22).
- ``start`` first ran on a band row across the block, where 63 fF of wiring
  stood against the 96 fF of ``CST``, and the extracted block stayed idle
  until about 360 us at ``ss_cold``. The start devices were moved beside
  ``CST``, which left 21 fF on ``start``.
- The long 0.15 um fingers carry most of their poly outside the channel, so
  ``pref`` and ``pbal`` extract 0.80 pF and 0.95 pF of extra capacitance.
  Cutting the gate-contact metal made no difference.

10.4 Fault
----------

The layout fault ``bias_bal_leg_short`` types ``XMB4`` with 15 units
instead of 16 in the script, and LVS catches it.

11. Macro layout
================

The macro ``asdm`` is drawn by ``layout/asdm.tcl``, which reads the three
blocks' GDS, places them and draws only the top's wires. The bias block is
turned a quarter clockwise and stands in the south-west corner, so its trim
pins face the west edge and its bias pins sit at its south-east corner. The
oscillator core stands east of it, right under the OTA, which spans the
north. The OTA is placed so that its ``out`` pin lies over the core's ``p``
spine column, so ``p`` is one straight Metal4 run from the core into the
OTA, between the core's ``vdd`` and ``vss`` columns, as before. The bias
lines run straight down the core's columns past its south edge and turn
west under the core into the bias block's corner, ``bias_down`` on Metal4
and ``bias_up`` crossing it on Metal5. ``bias_tail`` leaves the bias block's
north-east corner into the 8 um gap under the OTA, runs west on Metal3 and
climbs the OTA's west side to its pin. ``y`` leaves the core's column
eastwards on Metal5 and drops to Metal4 under the ``vss`` rail to the east
edge. No ``y``, ``kick`` or trim line runs beside or across ``p`` or a bias
line. ``vdd`` is a Metal5 rail on the west edge and ``vss`` one on the east
edge. The turned bias block's own rails stand upright near its west side,
so ``vss`` takes a strap under its south edge to the east rail and ``vdd``
one along the gap under the OTA to the west rail, which the core's ``vdd``
strap joins through a column in the gap west of the core. The macro measures
350.1 um by 445.1 um (0.156 mm2), against 333.5 um by 557.5 um (0.186 mm2)
with the core stacked between the OTA and the bias block.

11.1 Pins
---------

Every port of the macro is a pin on metal at its edge. The table below gives
the pin map in macro coordinates (um), origin at the lower left corner.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Layer
     - Place
   * - ``vdd``
     - west
     - Metal5
     - x 0 to 3, full height
   * - ``vss``
     - east
     - Metal5
     - x 347.08 to 350.08, full height
   * - ``inp``, ``inn``
     - north
     - Metal4
     - x 173.58 to 173.98 and 179.58 to 179.98
   * - ``y``
     - east
     - Metal4
     - y 190.93 to 191.33
   * - ``iref``
     - west
     - Metal4
     - y 292.84 to 293.24
   * - ``freq3`` to ``freq0``, ``bal4`` to ``bal1``, ``bal0``
     - west
     - Metal4
     - y 160.72 to 167.12 at a 0.8 um pitch, then 167.92 to 168.32

Magic writes the LEF abstract (``build/layout/asdm.lef``) beside the GDS
with ``lef write -hide``: ``CLASS BLOCK``, the pins above, and every layer
of the inner drawing under obstructions, so that the patch's router cannot
run over ``p`` or the bias lines.

11.2 Wiring of the top
----------------------

``make wiring`` extracts the drawn macro flat with capacitance only and
subtracts each block's own extraction with ``tcl/wiring.tcl``. A pair that
joins a top net to a net inside a block is added to that top net's
capacitance to ``vss``, because the benches reach a block only through its
ports. The result is ``spice/asdm_wiring.spice``, which ``make netlists``
puts beside the three instances of the simulated top cell, and never into
the top cell that LVS reads. The largest values are listed below.

.. list-table::
   :header-rows: 1

   * - Nets
     - Capacitance
   * - ``vdd`` to ``vss``
     - 61.97 fF
   * - ``bias_up`` to ``vss``
     - 12.93 fF
   * - ``bias_down`` to ``vss``
     - 11.91 fF
   * - ``bias_tail`` to ``vss``
     - 11.82 fF
   * - ``bias_down`` to ``bias_up``
     - 10.88 fF
   * - ``bias_tail`` to ``vdd``
     - 3.79 fF
   * - ``p`` to ``vss``
     - 2.51 fF
   * - ``bias_up`` to ``vdd``
     - 1.11 fF
   * - ``y`` to ``vss``
     - 1.04 fF
   * - neighbouring trim pins
     - 0.74 fF each
   * - ``p`` to ``vdd``
     - 0.52 fF

No pair of ``y`` with ``p`` or a bias line reaches 0.01 fF. The bias lines'
runs under the core put 10.9 fF between ``bias_up`` and ``bias_down``,
against 2.9 fF when the bias block stood under the core. Both are DC lines
decoupled to their own rail, and no switching line runs beside them. Before
the top was drawn the benches carried an estimate of 10 fF a net on ``p``
and the three bias lines.

11.3 Failures met
-----------------

- The first bias block had its bias pins at the west end of its north edge.
  With ``bias_down`` under the core's column, the block stood 240 um east of
  the core while the OTA stood 290 um west of it, and the macro came out
  580.7 um by 559.1 um. The bias block's columns were mirrored so that its
  bias pins sit at its north-east corner (10.2), which gave 333.5 um by
  557.5 um.
- The pin runs ended half a wire width past the edge, which moved the LEF's
  origin to 0.2 um and widened the abstract. Pin runs now end on the edge.
- Stacked as OTA, core and bias block, the macro measured 333.5 um by
  557.5 um (0.186 mm2) while its blocks take 0.1235 mm2, and the area west
  of the core held no device. The core cannot stand beside an unturned
  stack of the OTA and the bias block, because the OTA's ``out`` and the
  bias block's bias pins would then all face the 8 um gap between the two,
  and the core's bias columns are free only below their pins and its ``p``
  column only above. Turning the bias block a quarter clockwise puts its
  bias pins at its south-east corner, below the core, and its trim pins on
  the west edge, which gave 350.1 um by 445.1 um (0.156 mm2). DRC, LVS and
  the LEF passed at the first drawing.

11.4 Sign-off of the macro
--------------------------

``signoff/asdm_macro.toml`` lists only the cell ``asdm``, with the LEF. Its
schematic, ``build/macro/asdm.spice``, joins the three leaf netlists and the
top cell. It judges DRC in the kit's KLayout deck, LVS, the LEF and one row
on the flat capacitance-only extraction: the input-referred offset at
FREQ 6, BAL 15 from the three DC points of ``benches/offset.sp``, within
1 mV. The flat extraction is folded against the joined schematic as the
blocks are (12). ``signoff run signoff/asdm_macro.toml`` gave -0.220 mV,
0.222 mV and -0.249 mV at ``tt``, ``ss_cold`` and ``ff_hot`` with the
stacked outline, and -0.221 mV, 0.221 mV and -0.249 mV on Magic's unfolded
flat netlist before. With the bias block turned, the clean-clone run of
8bffae0 gave -0.220 mV, 0.222 mV and -0.250 mV, and ``macro_area``, the
outline's 155831 um2 against at most 160000 um2. The planted fault
``y_via_missing`` leaves out the via that takes ``y`` down to Metal4 before
the ``vss`` rail, and LVS catches it.

12. Sign-off on the extracted blocks
====================================

Magic extracts every drawn finger and dummy as a device of its own, and the
simulation cost grows with the device count. ``tcl/fold.tcl`` folds Magic's
capacitance-only extraction back into the schematic's instances: shorted
dummies are dropped, the fingers of each instance are summed into one device
of the schematic's name, with their junction areas and perimeters added,
matched units drawn as separate instances stay separate, so each keeps its
own mismatch draw, and every parasitic capacitor is kept. ``make extracted``
writes the folded netlists into ``build/folded/``, and every configuration
takes them through the sign-off's ``extracted`` key, which accepts a netlist
that matches the schematic and holds at least half of Magic's capacitance.
The macro's flat extraction is folded against its joined schematic, which
``read_flat`` flattens under the instance names that Magic gives the inner
nets (``xbias_nim``). The load of ``y``, the kit's ``sg13g2_buf_1``, is
taken from the kit's own drawing, so no part of a deck's circuit stays a
schematic. The device counts are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Schematic
     - Magic's extraction
     - Folded
   * - ``asdm_osc``
     - 58
     - 96
     - 58
   * - ``asdm_ota``
     - 28
     - 41
     - 28
   * - ``asdm_bias``
     - 130
     - 342
     - 130
   * - ``asdm``, flat
     - 216
     - 479
     - 216

One trim point at ``tt`` (``signoff sim signoff/asdm.toml trim --corner tt
--samples 0``, the trim at 0.6 V and 27 C and the four held points, before
the down loop was changed in 3.22) took 373.6 s of CPU on the folded
extractions and 335.7 s on the schematics, run side by side, 11% more. The
same command repeated on the final blocks took 343.2 s and 312.3 s, so such
figures vary by about 10% between runs on this machine. The macro's own
configuration took 350 s of CPU on Magic's flat netlist and 198 s on the
folded one.

Once a configuration has the ``extracted`` key, ``signoff extract`` writes
the netlist that the key names in place of Magic's, so a fold taken from it
would fold its own output and a clean clone could not start. ``make
extracted`` therefore extracts each cell with a copy of its configuration
that leaves the key out (``build/folded/CELL.magic.toml``).

The whole ``signoff run signoff/asdm.toml`` took 101.9 CPU minutes with
every block extracted. The testbench table of the run of 930e173, with the
OTA and the bias block as schematics, adds up to 83.8 minutes for the same
configuration. The trim bench's 55 runs took about 58 minutes of it, each about
11 records of one cycle. Two ways to cut the cost of a record were tried
and not taken:

- ``reltol=1e-3`` moved the period and high time of a trim record by less
  than 0.001%, but saved only 7% of a trim run, and a ``startup`` run at
  ``ff_hot`` stopped with a timestep too small.
- Node sets from the first operating point cut the next operating point
  from 463 to 46 iterations when nothing changed, but a BAL step sent it
  back to gmin stepping (578 iterations).

12.1 Rows moved by the extraction
---------------------------------

Most rows moved by less than their resolution once the OTA and the bias
block ran from their extractions. Two moved further, and are met. The
supply step's input-referred shift at ``ff_hot`` was -0.482 mV with both
blocks as schematics (run of 930e173), -1.083 mV with the first drawn bias
block folded and -1.194 mV with the damped one, in the same ``psr_step``
deck, and -1.212 mV in the clean-clone run of 51c9ac3, against 2 mV. The
bias block's gate lines ``pref`` and ``pbal`` carry 0.80 pF and 0.95 pF of
extracted poly capacitance (10.3), which a supply step divides against the
PMOS mirrors' own gate capacitance to ``vdd``. That is a likely share of
the change, but it was not isolated by a run of its own. ``CD`` removed
from ``bias_down`` (3.22) moved the shift by -0.11 mV. The start-up to the
third edge of ``y`` at ``ss_cold`` went from 49.8 us to 68.6 us, which the
same deck gave as 48.5 us with the damped bias block as a schematic, so the
extraction accounts for it.


13. Read-out on the model
=========================

The read-out's RTL (``rtl/``) is driven by the model's ``y`` in the
``readout`` bench (``benches/readout.tcl``), which runs at every corner,
and in two make targets outside CI. Like the ``model`` bench, it fits the
model from its own block runs at the run's corner (R30), through the
procedures that both benches source from ``benches/model_fit.tcl``, and
never reads ``model/asdm_*.par``. It leaves out the model bench's
whole-macro records.

13.1 Seeded noise of the model
------------------------------

A model without noise gives edges of fixed phase against the read-out's
clock wherever its period is a whole number of clock periods, and the
read-out's error then stops averaging out. The model therefore carries a
noise current at ``p`` that a bench can turn on with ``+noise_seed=N``.
Each half period draws one Gaussian current of sigma ``sqrt(S/(2*T))``,
with ``T`` the noiseless half period and ``S`` the one-sided density of
the white current noise at ``p``, and adds it to that half period's
current. The draws come from a splitmix64 sequence through Box-Muller in
the model's own code, so a seed gives the same edges in Icarus and in
Verilator (``model-noise-4``). Without the plusarg the model draws nothing,
and every figure of the ``model`` bench is unchanged.

``S`` is the parameter ``noise_density`` of the model files. The ``model``
bench reads it from ``.noise`` of the block fixture
(``benches/model_blocks.spice``) at FREQ 6, at a node that carries the
current into ``p`` in each phase: ``Iup`` plus the OTA's output with both
held at the mean of ``p`` in the charge phase, and ``Idown`` less the
OTA's output at the mean in the discharge phase. The spectra written by
``make model-params`` (the run that wrote the files of 7ef854d) are
listed below in A^2/Hz.

============ =========== =========== =========== ===========
Frequency    tt, charge  tt, disch.  ff_hot, ch. ff_hot, dis.
============ =========== =========== =========== ===========
31.6 Hz      7.15e-25    7.07e-25    6.25e-25    6.27e-25
1 kHz        4.04e-25    4.12e-25    3.82e-25    4.05e-25
10 kHz       1.55e-25    2.08e-25    1.38e-25    1.73e-25
100 kHz      3.28e-26    2.86e-26    3.27e-26    2.83e-26
============ =========== =========== =========== ===========

The density still falls with flicker noise at 30 Hz, is flat from a few
hundred Hz to about 2 kHz, and falls from there by the OTA's and the bias
lines' poles. It is read at 1 kHz, on the flat part. A lock is broken by
phase that wanders over many cycles, so the level below the poles is the
one that the seeded noise must carry, and a draw a half period treats it
as white up to 25 kHz. ``noise_density`` is the mean of the two phases.
Run by hand in the same fixture at ``tt``, the OTA's output alone gave
1.9e-25 A^2/Hz at 1 kHz, the charge source alone 2.3e-25 and the discharge
source alone 2.1e-25, so the three share it about equally.

The values below are those of the ``readout`` run of 550d971 (13.3), at
the codes that each run trims to and zero input. The jitter is that of the
charge half period, ``T*sigma/Icharge``.

=========================== ========= ========= =========
Figure                      tt        ss_cold   ff_hot
=========================== ========= ========= =========
noise_density (A^2/Hz)      4.08e-25  3.97e-25  3.93e-25
charge half period (us)     9.94      10.02     10.31
sigma a half period (pA)    143.3     140.8     138.2
jitter a half period (ns)   107       90        119
=========================== ========= ========= =========

The architecture's estimate of about 20 ns took the OTA's white noise alone
on the 1.6 pF at ``p``. The fitted density gives five times that, so with
the noise on the lock points of section 13.3 no longer stand out from the
inputs between them.

13.2 Reference of the readout bench
-----------------------------------

The bench's testbench (``benches/readout_tb.sv``) joins the model and
``asdm_readout`` in Verilator, with ``y_core`` taken from the model's ``y``.
The clock's half period is a whole number of femtoseconds (122070313 fs at
4.096 MHz), and the testbench writes every edge of ``y`` in femtoseconds and
every strobed sample with the clock edge it came on. ``tcl/readout.tcl``
then rebuilds each sample from the edges. Window ``m`` holds ``y`` as
sampled at clock edges ``m*W - 1`` to ``m*W + W - 2``, edge 1 being the
first rising edge after reset, and the last window of a sample ends four
windows before the window in whose first clock it is strobed. Two
references are taken over the same windows.

* The read-out's own filter of ``y`` sampled at the clock edges, in
  integers. Every strobed sample must equal it, and the count that differ
  is printed as ``sample_mismatches``. An edge of ``y`` on a clock edge
  could be sampled either way, so a sample whose windows hold one would be
  left out. None has occurred.
* The same filter of the exact time that ``y`` is high in each clock
  period, from which ``dc_error_uv`` is taken.

Every sample of the runs of 550d971 in 13.3 and 13.4 equalled the first
reference, 700 a run. With the planted fault ``readout_last_edge`` applied to an archive of
8d5b855, ``signoff sim signoff/asdm.toml readout --corner tt`` found all 700
samples different from the first reference, and gave 40.64 dB for
``sndr_db`` and 86.2 uV for ``dc_error_uv``, so ``readout_sndr`` fails on
it.

13.3 Figures of the readout bench
---------------------------------

The bench trims the model at the run's corner as the ``model`` bench does.
``sndr_db`` is taken from 500 samples (2 s) of a 10 Hz, 20 mVpp tone with
the seeded noise off and the ``.noise`` estimate added as power, referred
by the tone's own gain. ``dc_error_uv`` is the worst in-band rms error,
referred through the same gain, at the two lock points nearest zero input
and those nearest -10 mV and +10 mV, each a record of 40 samples with the
seeded noise on and a seed of its own. With only four DFT bins in 30 Hz and
the mean, each figure scatters by about 25% from record to record. The
figures of ``signoff sim signoff/asdm.toml readout --corner
tt,ss_cold,ff_hot -j 3`` on 8d5b855's code (the run was made on 550d971,
which differs only in a comment) are listed below.

=========================== ========= ========= =========
Figure                      tt        ss_cold   ff_hot
=========================== ========= ========= =========
FREQ, BAL                   7, 15     14, 14    4, 16
sndr_db                     56.73     57.24     55.69
read-out alone (dB)         61.06     61.92     59.58
model alone, estimate (dB)  58.56     58.83     57.87
slope (/V)                  24.13     26.26     20.29
lock points in +-15 mV      186       282       102
dc_error_uv                 8.92      6.71      8.23
error between locks (uV)    6.21      7.02      8.12
=========================== ========= ========= =========

The lock points of the DC records were at -9.963, -2.405, +2.008 and
+10.034 mV at ``tt`` (106, 83, 83 and 109 clocks), at -10.021, -1.325,
+1.767 and +9.964 mV at ``ss_cold`` (116, 83, 83 and 113 clocks), and at
-9.892, -1.025, +1.428 and +10.041 mV at ``ff_hot`` (101, 84, 84 and 100
clocks). The time quantisation of the two-flop synchroniser alone is
``sqrt(B*fc/3)*Tclk``, 1.7e-4 of duty in 30 Hz at 49.3 kHz and 4.096 MHz,
which is 7.1 uV at ``tt``, 6.5 uV at ``ss_cold`` and 8.4 uV at ``ff_hot``.
The figures sit on that level, so ``readout_dc_error`` cannot be met at
``ff_hot`` with a 4.096 MHz clock.

The three corners took 206.8 s of user and 7.2 s of system CPU with
``-j 3``, 71 s a corner, and one corner run alone took 83 s to 88 s. At
``tt`` the block runs with the fit and Verilator's build took about 20 s
each, the tone 12 s, the references about 6 s and the five DC records
6 s, and the rest was the sign-off's own preparation.

13.4 Read-out clocks and lock scan
----------------------------------

``make readout-clocks`` runs the bench at 2.048, 4.096 and 8.192 MHz, with
the decimation scaled to keep 250 S/s (``R`` of 8192, 16384 and 32768). The
figures of its run on 550d971 are listed below.

============ ===================== =====================
Clock        sndr_db               dc_error_uv
             tt / ss_cold / ff_hot tt / ss_cold / ff_hot
============ ===================== =====================
2.048 MHz    54.42 / 54.27 / 53.13 13.1 / 17.7 / 18.1
4.096 MHz    56.73 / 57.24 / 55.69 8.9 / 6.7 / 8.2
8.192 MHz    58.11 / 58.51 / 57.19 3.6 / 4.3 / 4.0
============ ===================== =====================

The read-out alone gave 54.9 dB to 56.4 dB at 2.048 MHz and 65.0 dB to
67.9 dB at 8.192 MHz. The run took 539.3 s of user and 16.5 s of system
CPU with ``-j 3``. The same target on 8bffae0, with the window of 64 clocks
(14.5), gave 54.41 / 54.28 / 53.14 dB and 13.2 / 17.7 / 18.1 uV at
2.048 MHz, 56.75 / 57.24 / 55.67 dB and 8.9 / 6.7 / 8.2 uV at 4.096 MHz,
and 58.11 / 58.51 / 57.19 dB and 3.6 / 4.3 / 4.1 uV at 8.192 MHz, in
530.9 s of user and 17.9 s of system CPU.

``make readout-scan`` (``benches/readout_scan.tcl``) runs every lock point
of each corner's trim over the model's input range of +-15 mV at
4.096 MHz, each a record of 40 samples with the seeded noise on and a seed
of its own, and writes ``scan.txt`` into its run folder. The figures of
its run on 8d5b855 are listed below. It took 854.9 s of user and 9.0 s of
system CPU with ``-j 3``.

=========================== ========= ========= =========
Figure                      tt        ss_cold   ff_hot
=========================== ========= ========= =========
lock points                 186       282       102
worst error (uV)            8.17      8.98      12.11
at (mV)                     +9.74     +8.08     +6.62
rms over the points (uV)    5.34      4.66      7.22
points above 8 uV           3         4         29
=========================== ========= ========= =========

The same target on ebcda41, with the window of 64 clocks (14.5), gave
8.24, 9.01 and 12.12 uV at worst (at +9.74, +8.08 and +6.62 mV), 5.34,
4.66 and 7.22 uV rms over the points, and 3, 4 and 29 points above 8 uV, in
746.0 s of user and 8.9 s of system CPU.

No lock point stands out above the level between lock points in 13.3.
4.096 MHz stays the default clock: it keeps ``sndr_db`` above the 54 dB
goal at every corner at half the power of 8.192 MHz (15.3), which alone
meets the 8 uV goal of ``dc_error_uv`` (datasheet, section 12.3).
The error follows the square root of the frequency of ``y``, as the
synchroniser's white level does: at ``tt``
the points within 5 mV of zero give 5.8 uV to 6.0 uV rms and those beyond
10 mV 5.1 uV to 5.3 uV, and at ``ff_hot`` 7.6 uV to 8.2 uV and 6.5 uV to
6.8 uV.

13.5 Failures met on the way
----------------------------

* Icarus ran the model and the read-out at 18 ms of simulated time a
  second, about 110 s for the 2 s tone. The bench runs Verilator, which
  does 139 ms a second.
* Verilator's build at ``-O0``, as the model's tests use it, ran the same
  design at 22 ms a second, and ``-O1`` for the design with ``-O0`` for
  the runtime at 53 ms a second. Both are built at ``-O1``, which costs
  18 s of build against 15.5 s.
* Verilator stopped on TIMESCALEMOD, because the RTL carries no time unit
  beside the model's ``timeunit``. The build gives ``--timescale 1ns/1fs``,
  and Icarus ``-Wno-timescale``.
* Reading 177000 edges written as seconds with fifteen decimals took 5.7 s
  in Tcl. The testbench writes whole femtoseconds, which one ``regexp``
  checks and a list split reads in 0.3 s.
* At 8.192 MHz the half period is 61035156.25 fs. Rounded to whole
  femtoseconds, it raised the output rate by 4e-9, so 500 samples fell
  short of the 2 s that the band's lowest bin of 0.5 Hz needs and the SNDR
  stopped. The bench takes the nominal rate.
* With the fitted noise on, the lock points are no longer seen, and the
  error is the synchroniser's white level everywhere (13.3). At 4.096 MHz
  that level is 8.4 uV at ``ff_hot``, above the 8 uV of
  ``readout_dc_error``, which 8.192 MHz meets at every corner (13.4).

14. Read-out logic
==================

``asdm_readout`` (``rtl/``) samples ``y_core`` with a two-flop
synchroniser, counts the ones of each window of ``W`` clocks, and decimates
the window counts by ``K = R/W`` in a ``sinc^3`` at the window rate. Full
scale is ``W*K^3`` (2^30 at the defaults ``R`` = 16384 and ``W`` = 64),
and the output is ``(v - F/2)`` shifted down to 16 bits, saturated at
+32767 and -32768. ``period`` counts clocks over groups of 64 rising edges of
the synchronised ``y``.

14.1 Clocks
-----------

Only the synchroniser, the window counter and the previous level of the
synchronised ``y`` run on ``clk``, nine flip-flops at ``W`` = 64. Every other register
runs on a clock gated by an ``sg13g2_lgcp_1`` (``rtl/asdm_readout_gate.sv``,
a latch and an AND gate in simulation). The gates and their loads at the
defaults, from Yosys synthesis to the typical Liberty, are listed below,
with the first cut's ``W`` of 16 beside them.

==================== ==================================== ======= =======
Clock                Enabled                              W = 64  W = 16
==================== ==================================== ======= =======
``clk``              always                               9       7
window clock         last clock of each window            120     134
edge clock           each edge of the synchronised ``y``  13      11
hold clock           last window of each group            33      37
output clock         first window after it                110     122
capture clock        every 64th rising edge               24      22
==================== ==================================== ======= =======

The ones count is kept off ``clk``: a window holds ``W`` times its last
level, plus the window phases of its falling edges, less those of its
rising edges. These sums are kept modulo ``2*W`` on the edge clock, which
also drives the rising-edge count of ``period``, and they give the count
exactly. ``period`` counts windows on the window clock and takes the window
phase at the first and the 64th rising edge through the capture clock, so
it adds no flip-flop on ``clk``. It reads 0 until the first group ends,
saturates at 65535 and keeps its last value if ``y`` stops.

14.2 Latency
------------

Edge 0 is the rising edge of ``clk`` after which ``rst_n`` rises, and
cycle ``n`` is the period after edge ``n``. The synchronised stream
``ys[n]`` is 0 in cycles 0 and 1 and ``y_core`` at edge ``n - 1`` from
cycle 2 on. Window ``m`` is ``ys[m*W]`` to ``ys[m*W + W - 1]``. Valid sample
``i`` is the filter over windows ``i*K`` to ``i*K + 3*K - 3``, which is
``ys[i*R]`` to ``ys[i*R + 3*R - 2*W - 1]``, and ``sample_valid`` is high in
cycle ``(i + 3)*R + W``, ``3*W + 1`` clocks after the last sample it uses.
The first valid sample comes in cycle 49216 at the defaults, 12.0 ms after
the release at 4.096 MHz. ``rst_n`` must be released synchronously to
``clk`` by the core, because the block holds no reset synchroniser.
``sample_valid`` is decoded from registers of the output clock and is to be
sampled on ``clk``.

14.3 Logic testbench
--------------------

``benches/readout_logic.tcl`` builds ``benches/readout_logic_tb.sv`` in
Icarus four times (``R`` = 1024 and 128 with ``W`` = 16, and ``R`` = 256
and 16384 with ``W`` = 64) and prints the count of failures. The testbench writes
its own streams: duties from 0.2 to 0.8, a slow tone with a reset in the
middle, ``y`` held high and held low for four output periods, edges of
``y`` 1 ps either side of a clock edge, groups of 64 periods of 2 to 5
clocks, and groups of 65535 to 140001 clocks for ``period``. It compares
every valid sample exactly with a direct-sum ``sinc^3`` of ``dut.ys``,
checks ``ys`` against its own two-flop model of ``y_core``, ``sample_valid``
in every cycle and ``period`` against its own count, fails on any X or Z at
an output from the first clock after each reset from an unknown start, and
requires the first valid sample after each reset within one LSB of its
reference. Its run through ``signoff sim signoff/asdm.toml readout_logic``
took 21 s to 24 s of CPU and gave 0 failures over 939 samples, 233
``period`` values and 10 resets.

The planted fault ``readout_last_edge`` takes the registered sum of edge
phases into the ones count in place of the one that includes the present
clock, so an edge of ``y`` in a window's last clock is counted in the next
window. The testbench reported 460 failures on a copy with it applied. Fourteen
other slips were tried by hand on copies while the testbench was written
(lost saturation, valid one output early, wrong decimation phase, wrong
comb delay, a one-flop synchroniser, the offset's sign, and several in
``period``), and the final testbench failed on each. They are not kept as
faults.

14.4 Failures met
-----------------

* The clock gate's instance was named ``cell``, a SystemVerilog keyword,
  which ``read_slang`` refused. It is ``latch_and``, and ``read_slang``
  reads the kit's Liberty first with ``read_liberty -lib`` for the cell.
* Verilator's lint asked for a blocking assignment in the latch, named
  generate blocks and a pragma on the filter's unused low bits.
* The first cut counted ones on ``clk``, eleven flip-flops, which gave
  about 2.6 uW of clock energy by the Liberty's figures before the tree.
  The count moved to the edge clock, which left seven.
* Two slips in ``period`` went uncaught at first, because no capture had
  landed on a window edge and no group was longer than 131072 clocks. The
  groups of 2 to 5 clocks and of 140001 clocks were added, and the
  testbench requires a capture on a window edge.
* The held-high stream at ``R`` = 128 was shorter than four outputs,
  because the stream generator finished its cycle first. The hold now
  starts when the generator confirms it.
* The kit's cell Verilog carries ``ifnone`` specify paths that Icarus does
  not compile. The synthesised netlist was run once through the testbench
  at ``R`` = 1024 on a copy of the cell models without them, and passed.
  That run is not part of CI.

14.5 Window of 64 clocks
------------------------

The first cut counted ones over 16 clocks. The flow's power report (15.3)
gave 8.71 uW at 4.096 MHz, of which the integrators took 1.89 uW and the
other window-rate registers 0.79 uW. A window of 64 clocks clocks them four
times less often and takes four bits off each wide register, for two more
bits of the window counter on ``clk``. It gave 6.74 uW in the same bench,
and the ``readout`` bench at ``tt`` gave 56.75 dB and 8.95 uV against 56.73
dB and 8.92 uV with 16, because the ones count is exact either way and the
error is the synchroniser's. The ones count's ``sinc`` of 64 clocks has its
first null at 64 kHz, and the ``sinc^3`` at the window rate still rejects
the carrier at 45 kHz to 55 kHz by over 100 dB. ``W`` = 64 is the default.

15. Read-out flow
=================

``benches/readout_flow.tcl`` takes the RTL through the kit's stock
OpenROAD flow (``flow/config.mk``, run by ``flow/run.tcl`` as ``make -C
$FLOW_HOME`` with its work folder in the run's own folder), and then judges
the routed design itself. The bench counts the detailed router's
violations, runs the kit's main KLayout deck on the final GDS on one thread
without the density and extra rules, times the routed netlist with its
extracted parasitics at the slow and the fast Liberty corner one at a time
with a 5% derate (``flow/timing.tcl``), simulates the routed netlist in
Icarus for its switching activity, and reads the power at the typical
Liberty from it (``flow/power.tcl``). A flow that stops, a missing report or
an unparsed figure fails the bench.

15.1 Constraints
----------------

``rtl/asdm_readout.sdc`` constrains ``clk`` at 8.192 MHz, the highest clock
of the datasheet, with 0.25 ns of setup and 0.05 ns of hold uncertainty.
Each of the five clock gates carries a ``-combinational`` generated clock
on its output, whose master is the clock at the gate's input. ``y_core``
feeds only the synchroniser, so it takes a 5 ns maximum delay that ignores
clock latency and no hold check. Hold is false from the hold clock to the
output clock, because their gates never open on the same window edge, and
``rst_n`` takes a two-cycle recovery check and no removal check at the
gated registers, because no gated clock pulses in reset or in the clock
after its release. The outputs and ``rst_n`` take budgets of 30% of the
period from the tree's mean arrival.

15.2 Flow settings
------------------

The settings below depart from the platform's defaults.

========================================== ==================================================================
Setting                                    Reason
========================================== ==================================================================
``CORNERS = slow fast``                    the flow repairs both Liberty corners, with 0.1 ns margins
``DONT_USE_CELLS``                         lifts ``sg13g2_lgcp_1`` for the instantiated clock gates
``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE`` 8 and 100, because the Liberty's fanout limit of 8 binds the tree
``CTS_BUF_LIST = sg13g2_buf_2``            ``buf_8`` and ``buf_16`` drew 2.8 uW on the tree of ``clk``, 1.0 uW
``SKIP_CTS_REPAIR_TIMING``                 the constraints are read again and timing repaired after the tree
tracks of 0.48 um and 0.42 um              the platform's tracks miss the cells' grid
one access point a pin                     pin access from 110 s to 13 s
plain fill cells                           decaps break M1.b beside some cells
``CORE_UTILIZATION = 65``                  a small block needs no large die
``ABC_AREA = 1``                           2164 cells against 2629
one thread                                 the detailed router took three times the CPU on three threads
========================================== ==================================================================

15.3 Figures
------------

The figures of ``signoff sim signoff/asdm.toml readout_flow`` with ``W`` of
16 (the flow's run of 9503ee9) and of 64 (the run of the default that was
committed after it) are listed below.

============================== ============= =============
Figure                         W = 16        W = 64
============================== ============= =============
setup slack, slow / fast (ns)  4.316 / 4.715 4.284 / 4.701
hold slack, slow / fast (ns)   0.212 / 0.063 0.219 / 0.062
violations                     0             0
core area (um2)                48829         45316
die area (um2)                 66554         62360
flip-flops on ``clk``          7             9
power at 4.096 MHz (uW)        8.71          6.74
CPU (min)                      6.6           5.0
============================== ============= =============

The worst setup path is the 5 ns bound of ``y_core``, and the worst hold
path at the fast corner runs from the last integrator to its held copy.
``make readout-power`` on 8bffae0 gave 3.56 uW at 2.048 MHz, 6.74 uW at
4.096 MHz and 13.08 uW at 8.192 MHz from the one routed design, and the
clean-clone run of 8bffae0 gave the figures of ``W`` = 64 above again.
The 8.71 uW of ``W`` = 16 split as below in the per-instance report.

======================================= =======
Part                                    Power
======================================= =======
seven flip-flops on ``clk``             2.03 uW
integrators, 105 flip-flops             1.89 uW
combinational logic                     1.55 uW
tree of ``clk``, seven ``buf_2``        0.98 uW
other gated flip-flops                  0.79 uW
trees of the gated clocks               0.64 uW
18 hold buffers                         0.54 uW
five clock gates                        0.18 uW
output-rate flip-flops                  0.13 uW
======================================= =======

A flip-flop on ``clk`` costs about 245 nW at 4.096 MHz with its data idle,
twice the 126 nW of the plan, so the part on ``clk`` (its flip-flops, its
tree and its two gates) is about 3.2 uW at ``W`` = 16 and more at 64, over
the 2.5 uW budgeted for the whole read-out before any window-rate
register. The budget cannot be met with a synchroniser, a window counter
and a tree on the 4.096 MHz clock in this library. The hold buffers sit
mostly on ``phase[0]`` and ``phase[1]``, which the capture clock samples
two gates behind ``clk``.

15.4 Failures met
-----------------

* The detailed router took 182 s of CPU on three threads against 55 s on
  one, so the flow runs on one thread.
* With the platform's tracks pin access saw 918 cell patterns and took
  585 s. Tracks of 0.48 um and 0.42 um gave 64 patterns and 110 s, and one
  access point a pin 13 s.
* With both corners loaded, the generated clocks carried the slow corner's
  latency into the fast one, and repair found 414 to 455 hold endpoints
  and added up to 432 buffers, against 14 misses at the fast corner
  alone. In the hook after the tree only, the gated registers are timed on
  ``clk`` itself with the clock exceptions moved onto their registers,
  which left 21 endpoints and 18 buffers. The committed SDC keeps its
  generated clocks, and the bench judges one corner at a time with it.
* 211 removal endpoints of ``rst_n`` and the paths from the hold clock to
  the output clock showed as hold misses that cannot occur, and became the
  two exceptions of 15.1.
* The zero-delay run of the routed netlist races across the gated clocks
  and once gave ``period`` 5242 where the RTL gave 5243, with equal
  samples. Delays from SDF did not load in Icarus (about 3200 errors on
  interconnect and escaped names), so the bench prints a difference as a
  note and takes only the activity from that run. Static timing meets hold
  on that path.
* The kit's extra DRC rules cost 263 s of CPU and are left out of CI. They
  found no error in one run on an earlier layout of the block.
* The stock flow does not rerun when its settings change, so the make
  targets clear ``build/flow`` when a source changes.
* The platform finds the clock period for synthesis by a pattern that
  needs a line ``set clk_period``, which the SDC has.
