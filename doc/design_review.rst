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

Review of the first release
---------------------------

The first release, signed off at tt, ss_hot and ff_cold, was rerun on a clean clone and its benches
were run again at the crossings of the specification's ranges. The cases below come from those runs
(schematic with the extracted CCMILFD core, and the model).

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At ss, 1.71 V, -40 C with slow passives the trim search picks code 2, the moved lock edges are
       4.797 and 4.988 GHz, the range's centre sits 1.95% above twice the free-running frequency, and
       at 4.80 GHz I leads Q by 65 degrees, so the CCMILFD does not lock.
     - critical
     - Find what moves the centre at -40 C and mend it in the CCMILFD.
     - The ``ilfd`` bench at both crossings (rows ilfd_lock_low_slow_cold, ilfd_lock_high_slow_cold,
       ilfd_quadrature_slow_cold and the three _fast_hot rows). The cause was the gate-oxide tank
       capacitors, biased near the lvt threshold at ss and -40 C, whose capacitance followed the
       swing; their channels are now held at 0.3 of vdd (design notes, CCMILFD at ss and -40 C).
   * - P2
     - At ss_hot the moved edges are 54 and 41 MHz inside their limits, and the drawn core had
       already moved them by 13 to 33 MHz.
     - major
     - The design aims at 48 MHz on every moved edge at every corner and crossing, and the margins
       are reported.
     - The ``ilfd`` bench's edges at every corner and at both crossing rows. The margins of every
       corner and crossing are in the design notes (Margins of the lock edges).
   * - P3
     - The whole deck's open-loop runs read 512 MHz/V at tt where the VCO decks that fit the model
       read 604 MHz/V, so the model corrects a phase step faster than the transistors.
     - major
     - Find the cause and fit the gain where the loop lives.
     - The loop bench prints the open-loop gain against the presets and against the VCO's own
       vctrl, and the model and settling run carry the measured lags of the varactor bias (design
       notes, VCO gain in the loop). The model's ten-cycle ratio still differs from the transistors'
       at tt and ss_hot, with the cause open; both are printed at every corner.
   * - P4
     - 35.73 mW of transistors and 5.48 mW of routed logic with the flow's default activity make
       about 41.2 mW.
     - major
     - Clock-gate the parts that idle in lock, measure the logic with the locked state's activity,
       and hold it at 1.5 mW (row logic_power).
     - Row logic_power (flow bench, locked state's activity from the RTL bench) and the README's
       power of the whole IP at tt.
   * - P5
     - The jitter estimate has no PFD gates, bias block or supply, and the CCMILFD's ISF deck lacks
       the drivers, XOR detectors and rot_det, so it runs free at 2.48 instead of 2.41 GHz.
     - major
     - Every source in the estimate by name, and the supply as a sensitivity in ps per mV.
     - Later work with the quadrature trim. The item jitter_sources stands on ``signoff/pending``.
   * - P6
     - The quad deck runs a trim code typed by hand, and its 17 ns run ends before the CCMILFD
       locks at three crossings.
     - minor
     - The deck locks within its run at every corner and crossing at the code that the trim search
       picks there.
     - The ``quad`` bench at tt, which sweeps the trim codes and picks its code on each sample and
       fails a sample that has not locked, and the crossings sweep (``make crossings``), which runs
       the same bench at every crossing (doc/crossings.rst), with the ilfd bench's I-to-Q rows at
       both crossings.
   * - P7
     - Over all 16 codes the VCO's swing runs 0.90 to 1.62 V, and no bench reports the voltages
       across the devices on the tanks.
     - minor
     - The vco and ilfd benches report the largest voltage across every device on or coupled to a
       tank (see S4).
     - The ``ilfd`` bench at every corner for the CCMILFD (row ilfd_device_voltage) and the ``vco``
       bench at every corner and code for the VCO (row vco_device_voltage).
   * - P8
     - ``make loop`` prints nothing for six minutes, and CI had 11.5 of its 150 core-minutes left
       before nine new rows.
     - minor
     - The loop bench prints each stage as it starts and ends, and runs that repeat work are
       merged.
     - ``make loop`` follows the loop bench's stage lines (presets, ten-cycle run, settling fit,
       settling run, model) with their elapsed time while the bench runs. CI's CPU and wall time, and
       each bench's CPU time, are in the README.
   * - P9
     - The ilfd bench takes 4.80 GHz as locked without probing it and places its first probe from a
       table keyed by the corner's name, so at ss_cold it reported edges (4.76 or 4.80 GHz raw, by
       the guess) around a frequency at which the divider does not lock.
     - critical
     - Probe 4.80 GHz first and fail the edges when it does not lock, search the edges from 4.80 GHz
       outward with no table, and probe long enough to see a slow slip.
     - Row ilfd_quadrature at every corner and the crossing rows, which judge the I-to-Q phase at
       4.80 GHz, and the tests of the edge search in ``tests/test_ilfd.py`` (a recorded case from two
       starts, and a case whose lock decisions are not monotonic).
   * - P10
     - The gate's far-end output falls to 16.0 mV at ff_cold and 8.6 mV at ss, -40 C, 1.71 V inside
       a pulse, without crossing zero, so gated_output_pulse passes while a receiver with 20 mV of
       offset sees two extra edges.
     - major
     - The retimed gate moves the tail only while the pair steers to the leg that it moves to, and
       the notch is held at 75 mV or more.
     - Rows gated_output_notch, gated_output_notch_slow_cold and gated_output_notch_fast_hot of the
       ``gate`` bench. The tail is steered by a differential pair behind CML flip-flops clocked by the
       driver's own input stage (design notes, Notch at the tail handover).
   * - P11
     - An out_en edge at the synchroniser's decision leaves a 1.8% pulse at ss_hot (gate bench on
       00d4f3c).
     - critical
     - Regenerating latches, three synchroniser flip-flops.
     - The ``gate`` bench bisects the edge onto the decision both ways (gated_output_pulse).

Review of the plan for the crossings, the quadrature trim, the drawn VCO core and the logic's power
---------------------------------------------------------------------------------------------------

The plan as revised for P1 to P8 was read by one reviewer who had no part in it, with the
specification and the plan. Each fault was checked against the netlists and the flow's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 25 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Inverting Q after its limiter flips the error and every delay ahead of the inversion
       together, so the paths' delay difference is written into the clocks (0.87 ps is 0.75 degree
       at 2.4 GHz).
     - critical
     - Chop at the monitor's input, ahead of both limiters, through identical switches.
     - Later work: the trimmed row's samples with mismatch in the chop switches. Row
       quadrature_error_trimmed stands on ``signoff/pending``.
   * - S2
     - About 4.4 mV a degree turns a 13 mV monitor offset into 3 degrees, more than the trim range,
       and moves the 6 degree flag.
     - critical
     - An offset DAC nulled by a chopped search with qtrim held, then one qtrim search in each chop
       state, qtrim of sign and five bits, and a trim-failure flag at either range end.
     - Later work: the trimmed row and a logic bench case of a trim that cannot succeed. Row
       quadrature_error_trimmed stands on ``signoff/pending``.
   * - S3
     - The 1% margin rests on the lopsided range of the phase model, while at ss_cold the range was
       191 MHz wide where about 400 MHz is needed with the margin.
     - major
     - The margin is a design aim that is reported, the locked crossing rows hold the
       specification's own limits there, and the plan states the measured shape of the range.
     - The crossing rows of the ``ilfd`` bench and the margins in the design notes (Margins of the
       lock edges).
   * - S4
     - An off bank switch of the VCO reaches VDD + A against a gate at 0 V (2.64 V at 1.89 V), and the
       tail drain follows the higher gate, near 2.0 V.
     - major
     - The vco and ilfd benches report the largest voltage across every device on or coupled to a
       tank, at every code and corner, including the first stage of every load on I and Q.
     - The ``ilfd`` bench (row ilfd_device_voltage) and the ``vco`` bench (row vco_device_voltage) at
       every corner. The off bank nodes sit at bias_lo and the tail has a cascode (design notes,
       Voltages across the bank, the tail and the varactors). Gate to bulk is printed on its own and
       stands on ``signoff/pending`` (tank_gate_bulk).
   * - S5
     - With pclk running only during a transfer, a two-flop synchroniser hands the host the value of
       the previous access, and an activity file cannot remove clock power.
     - major
     - Synchronisers and handshakes on an ungated pclk branch, and gating of the idle clk75 parts and
       of the 600 MHz capture.
     - Row logic_power, the flow bench's split by clock, and the logic bench's case that polls the
       status once after cold start (locked_status_single_poll).
