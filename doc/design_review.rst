Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the
requirements and the plan. Each finding below is a case that fails, worked by hand, with its fix and
the run that covers it. A finding is covered only where the named run exists in this tree and is
part of ``signoff run signoff/davquad.toml`` or of ``make test``. Parts that do not exist yet stand on
``signoff/pending``.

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
     - The power row of the ``loop`` bench with both drivers ungated into 100 ohm (tt), and the
       far-end swing of the ``gate`` bench at every corner (row driver_swing).
   * - D2
     - The coupling pair makes the locking range lopsided (2.4% below, 4.9% above the free-running
       frequency), and a coarse trim leaves 4.70 GHz outside it.
     - critical
     - Trim step of at most 1.7%, counts resolving 0.25%, injection ratio near 1.6, drivers gated in
       their output stage only.
     - The ``ilfd`` bench at every corner: both moved edges at the code the trim search picks, the
       largest trim step and every code's free-running frequency (rows ilfd_lock_low, ilfd_lock_high),
       on the extracted core. Waiting: the crossings.
   * - D3
     - A band probe that leaves the CCMILFD unlocked reads the wrong way against the target count.
     - critical
     - Each band count is also compared with the stored free-running count, which decides when the
       two disagree.
     - The loop model pulls an unlocked CCMILFD by Adler's relation, and the ``logic`` bench runs
       every band search against it. The ``model`` bench runs cold start at each fitted corner.
   * - D4
     - A tail switched off mid-period leaves runt pulses of 19 to 36% of a period.
     - critical
     - The tail current is parked on one leg when gated, and the retimed enable moves it only while
       the pair already steers there.
     - The ``gate`` bench moves the enable at 16 phases each way at every corner (row
       gated_output_pulse), and the planted fault gate_unretimed_enable must fail it.
   * - D5
     - A reference that is late at reset, or lost during calibration, ends in a calibration failure
       or an unlocked CCMILFD.
     - critical
     - Wait for 64 reference periods, restart calibration on a loss before closing, and hold the
       oscillator near 4.8 GHz on a loss after closing.
     - The ``logic`` bench cases for a late reference and a loss in each of the five steps, and the
       loss_of_reference_flag row of the ``model`` bench at every corner.
   * - D6
     - With I on the same XOR port twice, port skew reads as 3.5 to 4.3 degrees of error, and I
       carries twice the load of Q.
     - major
     - The second detector takes Q inverted on port a and I on port b.
     - The port order of ``xxor_q`` in ``netlist/davquad.spice``, the ``monitor`` bench at 0, 5 and
       7 degrees both ways at every corner (row monitor_flag), and the ``quad`` bench with the XOR
       detectors as loads.
   * - D7
     - C3 of 1.5 pF and a VCO gain near 780 MHz/V leave 41 degrees of phase margin.
     - major
     - R1 4 kohm, C1 100 pF, C2 2.5 pF, R3 2 kohm, C3 0.3 pF with 300 uA, and a VCO gain of 360 to
       700 MHz/V at the lock point.
     - Covered now: the filter values in ``netlist/lpf.spice`` and the correction rows of the
       ``loop`` bench at every corner, and the bandwidth and phase margin of the ``model`` bench at
       each fitted corner (row model_phase_margin, which the planted fault filter_r1_small must
       fail).
   * - D8
     - At 4 ps steps the trapezoidal rule drifts the feedback by 8 ps a period, more than the loop
       corrects at first.
     - major
     - 1 ps maximum step wherever the 4.8 GHz tank is present, and vctrl preset from an open-loop
       run of the same deck at the same step, with 200 to 300 ps of starting error.
     - ``bench/loop.py`` takes the preset from open-loop runs of the same deck at the same step.
       The step is 4 ps after a comparison at tt against 1 ps (L6).
   * - D9
     - Window boundaries on the rising reference land in the aperture of the clk75 flip-flops.
     - major
     - The reference prescaler runs on the falling edge, and lock and slip tests accept one count.
     - The ``logic`` bench with the reference at six offsets from clk75, zero among them.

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
     - The PFD arms its feedback input on the first reference edge after closing (``pump`` bench,
       rows pump_closing, pump_closing_lag and pump_closing_lead). The ``logic`` bench and the
       ``model`` bench sweep the closing phase over a reference period with the trim at both ends of
       its residual.
   * - R2
     - A CCMILFD that is trimmed onto the target and fails to lock gives a count within one of the
       target, so lock is declared and the slip counter sees nothing.
     - critical
     - Before closing, step the band and require the count to follow. While locked, accumulate the
       count error across windows and flag a slip beyond two counts.
     - The ``logic`` bench cases unlocked_ilfd_rejected and unlocked_ilfd_slip.
   * - R3
     - The window boundary falls where the 300 MHz and 150 MHz stages both toggle, and two captured
       bits cannot resolve the eight 600 MHz periods of a clk75 cycle.
     - major
     - Synchronise the boundary to the 600 MHz node and capture both TSPC stages and the clk75 level
       after they settle. The logic bench models ripple delay and sweeps the reference phase.
     - The count capture in ``rtl/count_capture.sv`` and the ``logic`` bench case off_ratio_counts.
   * - R4
     - The locking-range bench passes on a trim code that happens to free-run at 2.400 GHz, while a
       part whose best code sits half a step away fails at 4.70 GHz.
     - major
     - Shift the measured edges both ways by the worst trim residual (half the largest step) and
       the count error, less the residual already present, before judging them.
     - The ``ilfd`` bench moves both edges before printing them, and its tests check the shift both
       ways.
   * - R5
     - With the divider trimmed 0.85% low, the band search follows the stored free-running count and
       ends a code low, where the chosen code no longer reaches 4.92 GHz.
     - major
     - After the search, count the chosen code and both neighbours with injection on and keep the
       one closest to the target, and judge VCO coverage on the code that this selects.
     - The ``logic`` bench case search_ends_a_step_away, and the ``vco`` bench, which judges the code
       that the search and recount keep.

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
     - The ``ilfd`` bench at every corner: rows ilfd_lock_low, ilfd_lock_high and ilfd_swing, with the
       trim code the search picks and the edges moved inward by the residual. The ten-cycle ``loop``
       bench at every corner (lock_count, lock_correction).
   * - L2
     - A CCMILFD started from its operating point ran in the reverse rotation, which the XOR
       detectors cannot see.
     - critical
     - A coupling-to-core ratio that never starts the reverse mode, and rot_det, a flip-flop clocked
       by I that samples Q.
     - The ``quad`` bench starts 30 mismatch samples from the operating point with no kick, so a
       reversed sample reads near 180 degrees (row quadrature_error). The ``monitor`` bench drives
       rot_det in both rotations (row monitor_rotation), and the ``logic`` bench flags a reversed
       rotation.
   * - L3
     - With 0.33 V from the CCMILFD the first CML divider ran at its own 1.71 GHz and the feedback
       stopped at ss_hot.
     - critical
     - The first divider divides 2.2 to 2.6 GHz from 0.25 V differential peak, and each TSPC stage
       up to 1.5 times its input, at every corner.
     - The ``dividers`` bench at every corner, from 0.25 V differential peak over 2.2 to 2.6 GHz and
       started without a kick (rows divider_points and divider_start). The ten-cycle ``loop`` bench at
       ss_hot.
   * - L4
     - Only the benches drive vpreset, so on silicon the band search and the loss-of-reference hold
       leave vctrl undefined.
     - major
     - An on-chip poly divider of at most 5 kohm Thevenin holds vpreset near mid-window.
     - The ``pump`` bench prints vpreset and its Thevenin resistance at every corner, and the
       ``model`` bench presets vctrl from them.
   * - L5
     - The varactor wells put 0.37 to 0.83 pF on vctrl and couple about 90 mV of tank ripple, which
       a pump bench with a capacitor load misses.
     - major
     - The pump bench loads the filter with the VCO itself, and the model takes the measured well
       capacitance.
     - The ``pump`` bench loads the filter with the VCO (row reference_spur), and the ``model`` bench
       takes the well capacitance at the lock point of each corner.
   * - L6
     - The ten-cycle runs take 1040 to 1055 s a corner at 1 ps steps and leave no room in CI.
     - major
     - Heavy runs side by side, one thread each, and a larger step only where a comparison at tt
       shows the same count and an error ratio within 0.02.
     - The ``loop`` bench prints its CPU time. The step of the ten-cycle runs was raised to 4 ps only
       after a comparison at tt against the 1 ps run (design notes, Loop).
   * - L7
     - The transistor loop corrects a 250 ps error 2.4 times more slowly than an ideal pump predicts,
       because the pump delivers less charge than I times the phase error.
     - major
     - The model's pump is fitted from the net charge against phase error of the transistor PFD and
       pump, and the bandwidth and margin are reported from that fit.
     - The ``model`` bench fits the pump from its net charge against phase error out to 1 ns both
       ways, taking the error between the edges at the PFD's pins and running each side from its
       largest error down as a phase step does, and prints the bandwidth and phase margin from that
       fit (row model_phase_margin). The ``pump`` bench prints the charge gain at 20 ps to 1 ns. The
       ``loop`` bench compares the model, fitted from its own block runs, with the settling run on a
       phase step at every corner (row model_agreement).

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
     - The ``ilfd`` bench prints the offset between the free-running frequency with the VCO stopped
       and the centre of the locking range at every corner. The trim target register (TRIM_TARGET)
       holds any offset.
   * - V2
     - With the 600 MHz level in the capture and clk75 left out, off-ratio windows read four counts
       off.
     - critical
     - Capture the 300 MHz stage, the 150 MHz stage and clk75 in the snapshot of the clk75 counter.
     - The ``logic`` bench counts off-ratio windows from all eight 600 MHz phases and checks every
       window against the edge count.
   * - V3
     - Closing with the feedback ahead keeps DN on for up to 6.7 ns and throws the VCO out of the
       CCMILFD's range.
     - critical
     - The PFD's feedback input is armed by the first reference edge after closing.
     - The ``pump`` bench closes the loop at lags and leads of the feedback (rows pump_closing,
       pump_closing_lag, pump_closing_lead). The ``logic`` bench sweeps closings over a period with
       the trim at both residual ends, and the ``model`` bench does the same at each fitted corner.
   * - V4
     - A single latch clocked by I gives a 2.4 GHz wave that clk75 samples at a corner-dependent
       phase.
     - major
     - A master-slave flip-flop clocked by I, with a dummy input for equal loads.
     - The ``monitor`` bench samples rot_det at 24 phases of the 2.4 GHz period in both rotations at
       every corner (row monitor_rotation).
   * - V5
     - The power budget had about 0.4 mW of margin.
     - major
     - The budget is kept from measured currents, and every block change reports its current.
     - Every block bench prints its supply current, and the ``loop`` bench measures the power row at
       tt with both drivers ungated and the CCMILFD locked.
