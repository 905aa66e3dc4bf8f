.. ===========================================================================
.. design_review.rst  review findings and what covers them
.. ===========================================================================

==============================
Design review of the ASDM plan
==============================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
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
     - Pending: the model, its large-delay test and the rows
       ``model_agreement`` and ``sndr`` are not built yet.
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
     - The ``osc`` bench prints ``tau`` and the first stage's current at
       every corner, judged by the stretch rows ``osc_loop_delay`` and
       ``osc_first_stage``. Rows ``freq_trimmed`` and ``freq_held``. The
       delay is 7.2% at ``tt`` and 28% at ``ss_cold``, and ``freq_held``
       is pending (design notes 2.1).
   * - R5
     - Decks with ``.tran 10n`` cost about 72 s a run and 118 min for the
       trim bench alone.
     - moderate
     - Decks start on the limit cycle with a 0.1 us step.
     - The timed trim point (161 s) and the full sign-off run in a clean
       clone (27 min 24 s on 8 cores) in the datasheet's verification
       section.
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
     - Pending: the model trim test with a planted 3 mV offset and the row
       ``model_agreement`` are not built yet.
   * - R8
     - The switching, source and SNDR budget lines were wrong.
     - minor
     - Lines corrected, total 91 nW.
     - Row ``power``. The noise estimate of the ``model`` bench is pending
       with the model.
