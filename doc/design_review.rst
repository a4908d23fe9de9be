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

Review of the first loop
------------------------

The first transistor loop, its block netlists and the quick block benches were read and rerun at
ss_hot and ff_cold through ``signoff sim``. The cases below come from those runs (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The CCMILFD's current follows the supply and the threshold through a diode on its source
       node (1.60 mA at ss_hot, 4.10 mA at ff_cold), so the trim reaches 2.40 GHz only at tt, and
       the locked range at tt is 4.80 to 4.85 GHz.
     - critical
     - Tail sources mirrored from the ILFD bias line, injection through a MIM capacitor from a
       device with its own load, no diode on the source node, the VCO stopped during the trim
       search, and a trim that spans the three corners.
     - COVER_L1
   * - L2
     - A CCMILFD started from its operating point ran in the reverse rotation, which the XOR
       detectors cannot see.
     - critical
     - A coupling-to-core ratio that never starts the reverse mode, and rot_det, a flip-flop clocked
       by I that samples Q.
     - COVER_L2
   * - L3
     - With 0.33 V from the CCMILFD the first CML divider ran at its own 1.71 GHz and the feedback
       stopped at ss_hot.
     - critical
     - The first divider divides 2.2 to 2.6 GHz from 0.25 V differential peak, and each TSPC stage
       up to 1.5 times its input, at every corner.
     - COVER_L3
   * - L4
     - Only the benches drive vpreset, so on silicon the band search and the loss-of-reference hold
       leave vctrl undefined.
     - major
     - An on-chip poly divider of at most 5 kohm Thevenin holds vpreset near mid-window.
     - COVER_L4
   * - L5
     - The varactor wells put 0.37 to 0.83 pF on vctrl and couple about 90 mV of tank ripple, which
       a pump bench with a capacitor load misses.
     - major
     - The pump bench loads the filter with the VCO itself, and the model takes the measured well
       capacitance.
     - COVER_L5
   * - L6
     - The ten-cycle runs take 1040 to 1055 s a corner at 1 ps steps and leave no room in CI.
     - major
     - Heavy runs side by side, one thread each, and a larger step only where a comparison at tt
       shows the same count and an error ratio within 0.02.
     - COVER_L6
   * - L7
     - The transistor loop corrects a 250 ps error 2.4 times more slowly than an ideal pump predicts,
       because the pump delivers less charge than I times the phase error.
     - major
     - The model's pump is fitted from the net charge against phase error of the transistor PFD and
       pump, and the bandwidth and margin are reported from that fit.
     - COVER_L7

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - A square-law injection device raises its own average current when the VCO runs, so the
       free-running frequency stored with the VCO stopped differs from the one under injection.
     - critical
     - The injection device has its own DC load and reaches the source node through a MIM
       capacitor, and the offset between the free-running frequency and the centre of the locking
       range is measured and held in the trim target register.
     - COVER_V1
   * - V2
     - With the 600 MHz level in the capture and clk75 left out, off-ratio windows read four counts
       off.
     - critical
     - Capture the 300 MHz stage, the 150 MHz stage and clk75 in the snapshot of the clk75 counter.
     - COVER_V2
   * - V3
     - Closing with the feedback ahead keeps DN on for up to 6.7 ns and throws the VCO out of the
       CCMILFD's range.
     - critical
     - The PFD's feedback input is armed by the first reference edge after closing.
     - COVER_V3
   * - V4
     - A single latch clocked by I gives a 2.4 GHz wave that clk75 samples at a corner-dependent
       phase.
     - major
     - A master-slave flip-flop clocked by I, with a dummy input for equal loads.
     - COVER_V4
   * - V5
     - The power budget had about 0.4 mW of margin.
     - major
     - The budget is kept from measured currents, and every block change reports its current.
     - COVER_V5
