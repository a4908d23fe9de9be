Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below is a case that fails, worked by hand, with its fix and
the run that covers it. A finding is covered only where the named run exists in this tree and is
part of ``signoff run signoff/davquad.toml`` or of ``make test``; the others wait for the part named
in the last column and stand on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A 4 mA driver with 50 ohm back-termination gives 200 mV peak-to-peak at the far-end 100 ohm,
       and 6.7 mA drivers break the 40 mW limit.
     - critical
     - 200 ohm poly loads on each leg and a 4 mA tail (320 mV ideal).
     - Covered now: the power row of the ``loop`` bench with both drivers ungated into 100 ohm
       (tt). Waiting: the far-end swing over corners in the ``gate`` bench. ``bench/out_driver_tb.spice``
       reports the swing at tt only.
   * - D2
     - The coupling pair makes the locking range lopsided (2.4% below, 4.9% above the free-running
       frequency), and a coarse trim leaves 4.70 GHz outside it.
     - critical
     - Trim step of at most 1.7%, counts resolving 0.25%, injection ratio near 1.6, drivers gated in
       their output stage only.
     - Waiting: the ``ilfd`` bench at every corner. ``bench/ccmilfd_tb.spice`` reports both edges at
       trim code 4 at tt only.
   * - D3
     - A band probe that leaves the CCMILFD unlocked reads the wrong way against the target count.
     - critical
     - Each band count is also compared with the stored free-running count, which decides when the
       two disagree.
     - Waiting: the loop model with unlocked pulling and the logic bench.
   * - D4
     - A tail switched off mid-period leaves runt pulses of 19 to 36% of a period.
     - critical
     - The tail current is parked on one leg when gated, and the retimed enable moves it only while
       the pair already steers there.
     - Waiting: the ``gate`` bench at swept phases and every corner. The first-cut driver has the
       parked tail.
   * - D5
     - A reference that is late at reset, or lost during calibration, ends in a calibration failure
       or an unlocked CCMILFD.
     - critical
     - Wait for 64 reference periods, restart calibration on a loss before closing, and hold the
       oscillator near 4.8 GHz on a loss after closing.
     - Waiting: the logic bench and the loss-of-reference row of the model.
   * - D6
     - With I on the same XOR port twice, port skew reads as 3.5 to 4.3 degrees of error, and I
       carries twice the load of Q.
     - major
     - The second detector takes Q inverted on port a and I on port b.
     - Covered now in ``netlist/davquad.spice`` (port order of ``xxor_q``). Waiting: the
       ``monitor`` bench over corners and the ``quad`` bench with 30 samples.
   * - D7
     - C3 of 1.5 pF and a VCO gain near 780 MHz/V leave 41 degrees of phase margin.
     - major
     - R1 4 kohm, C1 100 pF, C2 2.5 pF, R3 2 kohm, C3 0.3 pF with 300 uA, and a VCO gain of 360 to
       700 MHz/V at the lock point.
     - Covered now: the filter values in ``netlist/lpf.spice`` and the correction rows of the
       ``loop`` bench at tt. Waiting: bandwidth and margin from the model at each corner.
   * - D8
     - At 4 ps steps the trapezoidal rule drifts the feedback by 8 ps a period, more than the loop
       corrects at first.
     - major
     - 1 ps maximum step wherever the 4.8 GHz tank is present, and vctrl preset from an open-loop
       run of the same deck at the same step, with 200 to 300 ps of starting error.
     - Covered now: ``bench/loop.py``.
   * - D9
     - Window boundaries on the rising reference land in the aperture of the clk75 flip-flops.
     - major
     - The reference prescaler runs on the falling edge, and lock and slip tests accept one count.
     - Waiting: the logic bench with the reference at several offsets.

Second review
-------------

A second reading of the plan and the specification added five cases. None was simulated in that
reading. Each is kept here and, where its part is not built, on ``signoff/pending`` with the rule
that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop closes with the feedback 5 ns ahead. The pump then drives vctrl to ground within tens
       of ns, the VCO falls outside the CCMILFD's locking range, the pulled output reads fast, and
       the loop stays latched at the rail.
     - critical
     - Acquisition keeps vctrl inside the range that holds the CCMILFD locked (reduced pump current
       or a clamp while acquiring), and the cold-start bench sweeps the closing phase over a whole
       reference period.
     - Waiting: the loop model with unlocked pulling, the logic and the cold-start bench.
   * - R2
     - A CCMILFD that is trimmed onto the target and fails to lock gives a count within one of the
       target, so lock is declared and the slip counter sees nothing.
     - critical
     - Before closing, step the band and require the count to follow. While locked, accumulate the
       count error across windows and flag a slip beyond two counts.
     - Waiting: the logic and its bench.
   * - R3
     - The window boundary falls where the 300 MHz and 150 MHz stages both toggle, and two captured
       bits cannot resolve the eight 600 MHz periods of a clk75 cycle.
     - major
     - Synchronise the boundary to the 600 MHz node and capture both TSPC stages and the clk75 level
       after they settle. The logic bench models ripple delay and sweeps the reference phase.
     - Waiting: the logic and its bench.
   * - R4
     - The locking-range bench passes on a trim code that happens to free-run at 2.400 GHz, while a
       part whose best code sits half a step away fails at 4.70 GHz.
     - major
     - Shift the measured edges both ways by the worst trim residual (half the largest step) and
       the count error, less the residual already present, before judging them.
     - Waiting: the ``ilfd`` bench.
   * - R5
     - With the divider trimmed 0.85% low, the band search follows the stored free-running count and
       ends a code low, where the chosen code no longer reaches 4.92 GHz.
     - major
     - After the search, count the chosen code and both neighbours with injection on and keep the
       one closest to the target, and judge VCO coverage on the code that this selects.
     - Waiting: the logic, the model and the ``vco`` bench.
