davquad
=======

davquad synthesizes 4.8 GHz from a 150 MHz reference with an NMOS LC VCO and a charge-pump loop of
3 MHz bandwidth, and divides the VCO into 2.4 GHz I and Q clocks for the lanes of a wide memory PHY.
The divider is a coupling current-mode injection-locked divide-by-2 (CCMILFD), which is also the first
stage of the feedback divider (N = 32 = 2 x 2 x 2 x 4). Two CML drivers with a retimed tail gate carry
I and Q into 100 ohm. Two XOR phase detectors with a comparator flag a quadrature error beyond 6
degrees, and rot_det tells which of I and Q leads. The calibration logic (``rtl/``) trims the CCMILFD,
searches the VCO band, closes the loop and watches lock, the reference and the monitors. The supply
is 1.8 V within 5%, over -40 to 125 C, on the SKY130 PDK.

::

   ref_in 150 MHz                                +--> out_driver I --> outi_p/n (100 ohm)
     |                                           |
   refbuf --> pfd --> cp --> lpf --> vco ==> ccmilfd ==I==> cml_div2 --> cml_div2 --> cml2cmos --> tspc_div2 x2 --+--> fb
                ^      ^             ^  ^      |  ^  ==Q==> dummy_load                     |           |            |
                |      |             |  |      |  |   +---> out_driver Q --> outq_p/n     c600        c300          +--> tspc_div2 --> clk75
                +------|--- fb 150 MHz ---------------------------------------------------------------------------+
                       |             | band   vco_en trim   I, Q --> xor_pd x2 --> quad_cmp --> quad_flag
                  loop_open, vpreset                        I, Q --> rot_det --> rotation
                                           davquad_logic (rtl/): clk75, ref, c600, c300, fb, flags --> band, trim, vco_en, loop_open, out_en

Performance
-----------

Every figure in this table comes from one clean-clone run of ``.ci/run`` on commit de23fab (8 cores,
empty HOME), which ran ``signoff run`` on ``signoff/ccmilfd_core.toml``, ``signoff/vco_core.toml`` and
``signoff/davquad.toml``, and was printed from their ``spec/values.csv`` by ``python3 doc/results.py
--rst``. Source says where each figure comes from: the schematic, the schematic with the extracted cores
(every bench that holds the CCMILFD or the VCO simulates its drawn core's extraction, with each group of
parallel fingers as one instance), an extracted core alone, the settling run, the loop model fitted to
block runs of the same corner, the logic's RTL, or the routed logic. The jitter figures are estimates
from ``.noise`` and the impulse sensitivity function. Stretch rows are marked and gate nothing. n/a
marks a corner that a row does not name. A row ending in _slow_cold is shown under ss_hot and one ending
in _fast_hot under ff_cold, the corners that their crossings start from (see Corners and crossings). The
tables and plots in the sections below come from the same run unless they name another.

Five rows are not met in that run, and they stand on ``signoff/pending``. quadrature_error_trimmed is
not measured because the quadrature trim is not built yet, so the quad bench prints no trimmed error,
and its stretch row quadrature_error_trimmed_stretch is not measured for the same reason. The standby
rows (standby_current, standby_current_leakage, standby_logic_power and warm_relock) are not measured
because standby is not built yet: there is no standby bench, and the flow and model benches print no
standby figure.

.. csv-table::
   :header: "Row", "Limit", "Unit", "tt", "ss_hot", "ff_cold", "Bench", "Source"

   "vco_covers_4g80", "at least 0", "MHz", "175.2", "151.7", "139.4", "vco", "schematic, extracted ccmilfd_core, vco_core"
   "vco_band_4g68_4g92", "at least 120", "MHz", "175.2", "151.7", "139.4", "vco", "schematic, extracted ccmilfd_core, vco_core"
   "vco_bank_overlap", "at least 30", "%", "618.6", "560.3", "584.8", "vco", "schematic, extracted ccmilfd_core, vco_core"
   "ilfd_lock_low", "at most 4.7", "GHz", "4.589", "4.639", "4.551", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_lock_high", "at least 4.9", "GHz", "5.031", "4.963", "5.09", "ilfd", "schematic, extracted ccmilfd_core"
   "quadrature_error", "at least -3, at most 3 (3sigma of 30 samples)", "deg", "-1.323 to 1.354", "samples at tt", "samples at tt", "quad", "schematic, extracted ccmilfd_core"
   "quadrature_error_stretch (stretch)", "at least -1.5, at most 1.5 (3sigma of 30 samples)", "deg", "-1.323 to 1.354", "samples at tt", "samples at tt", "quad", "schematic, extracted ccmilfd_core"
   "reference_spur", "at most -42", "dBc", "-81.71", "-74.15", "-81.92", "pump", "schematic, extracted vco_core"
   "jitter", "at most 1.5", "ps", "0.3138", "0.3999", "0.252", "model", "model, estimate from .noise and the ISF"
   "jitter_stretch (stretch)", "at most 1.2", "ps", "0.3138", "0.3999", "0.252", "model", "model, estimate from .noise and the ISF"
   "cold_start", "at most 30", "us", "14.36", "15.21", "14.37", "model", "model"
   "loss_of_reference_flag", "at most 16", "periods", "11.2", "11.24", "9.32", "model", "model"
   "gated_output_pulse", "at least 45", "%", "49.67", "49", "49.62", "gate", "schematic"
   "power", "at most 40", "mW", "38.16", "n/a", "n/a", "loop", "schematic, extracted ccmilfd_core, vco_core"
   "lock_count_typical", "320", "cycles", "320", "n/a", "n/a", "loop", "schematic, extracted ccmilfd_core, vco_core"
   "lock_correction_typical", "at most 0.8", "ratio", "0.1039", "n/a", "n/a", "loop", "schematic, extracted ccmilfd_core, vco_core"
   "lock_count", "320", "cycles", "320", "320", "320", "loop", "schematic, extracted ccmilfd_core, vco_core"
   "lock_correction", "at most 0.8", "ratio", "0.1039", "0.0961", "0.3228", "loop", "schematic, extracted ccmilfd_core, vco_core"
   "settled_lock", "at most 50", "ps", "10.14", "22.51", "11.07", "loop", "settling run"
   "model_agreement", "at most 20", "%", "14.23", "13.39", "1.86", "loop", "model against settling run"
   "logic_bench", "at most 0", "failures", "0", "n/a", "n/a", "logic", "RTL"
   "logic_reset", "at most 0", "outputs", "0", "n/a", "n/a", "logic", "RTL"
   "flow_routing", "at most 0", "violations", "0", "n/a", "n/a", "flow", "RTL through the flow"
   "flow_setup_slack", "at least 0", "ns", "0.166", "n/a", "n/a", "flow", "RTL through the flow"
   "flow_hold_slack", "at least 0", "ns", "0.0542", "n/a", "n/a", "flow", "RTL through the flow"
   "ilfd_quadrature", "at least 87, at most 93", "deg", "89.89", "89.75", "89.93", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_lock_low_slow_cold", "at most 4.7", "GHz", "n/a", "4.588", "n/a", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_lock_high_slow_cold", "at least 4.9", "GHz", "n/a", "5.045", "n/a", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_quadrature_slow_cold", "at least 87, at most 93", "deg", "n/a", "89.83", "n/a", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_lock_low_fast_hot", "at most 4.7", "GHz", "n/a", "n/a", "4.611", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_lock_high_fast_hot", "at least 4.9", "GHz", "n/a", "n/a", "4.979", "ilfd", "schematic, extracted ccmilfd_core"
   "ilfd_quadrature_fast_hot", "at least 87, at most 93", "deg", "n/a", "n/a", "89.92", "ilfd", "schematic, extracted ccmilfd_core"
   "quadrature_error_trimmed", "at least -0.75, at most 0.75 (3sigma of 30 samples)", "deg", "not measured", "not measured", "not measured", "quad", "schematic, extracted ccmilfd_core"
   "quadrature_error_trimmed_stretch (stretch)", "at least -0.4, at most 0.4 (3sigma of 30 samples)", "deg", "not measured", "not measured", "not measured", "quad", "schematic, extracted ccmilfd_core"
   "logic_power", "at most 1.5", "mW", "1.078", "n/a", "n/a", "flow", "RTL through the flow"
   "gated_output_notch", "at least 75", "mV", "123.2", "103.7", "122", "gate", "schematic"
   "gated_output_notch_slow_cold", "at least 75", "mV", "n/a", "128.2", "n/a", "gate", "schematic"
   "gated_output_notch_fast_hot", "at least 75", "mV", "n/a", "n/a", "111.3", "gate", "schematic"
   "standby_current", "at most 100", "uA", "not measured", "n/a", "n/a", "standby", "schematic"
   "standby_current_leakage", "at most 300", "uA", "n/a", "n/a", "not measured", "standby", "schematic"
   "standby_logic_power", "at most 0.1", "mW", "not measured", "n/a", "n/a", "flow", "RTL through the flow"
   "warm_relock", "at most 6", "us", "not measured", "not measured", "not measured", "model", "model"
   "model_phase_margin", "at least 45", "deg", "61.01", "55.64", "62.17", "model", "model"
   "model_phase_margin_typical", "at least 45", "deg", "61.01", "n/a", "n/a", "model", "model"
   "ilfd_swing", "at least 0.5", "V", "0.7201", "0.7084", "0.6812", "ilfd", "schematic, extracted ccmilfd_core"
   "divider_points", "at most 0", "points", "0", "0", "0", "dividers", "schematic"
   "divider_points_typical", "at most 0", "points", "0", "n/a", "n/a", "dividers", "schematic"
   "divider_start", "at most 0", "points", "0", "0", "0", "dividers", "schematic"
   "driver_swing", "at least 300", "mV", "364.4", "351.8", "350.2", "gate", "schematic"
   "monitor_flag", "at most 0", "decisions", "0", "0", "0", "monitor", "schematic"
   "monitor_rotation", "at most 0", "samples", "0", "0", "0", "monitor", "schematic"
   "pump_closing", "at least 1", "flag", "1", "1", "1", "pump", "schematic, extracted vco_core"
   "pump_closing_lag", "at most 100", "ps", "9.537", "1.987", "6.805", "pump", "schematic, extracted vco_core"
   "pump_closing_lead", "at least 1", "flag", "1", "1", "1", "pump", "schematic, extracted vco_core"
   "gated_output_pulse_typical", "at least 45", "%", "49.67", "n/a", "n/a", "gate", "schematic"
   "driver_swing_fast_hot", "at least 300", "mV", "n/a", "n/a", "311.9", "gate", "schematic"
   "gated_output_pulse_slow_cold", "at least 45", "%", "n/a", "49.61", "n/a", "gate", "schematic"
   "ilfd_device_voltage", "at most 1.95", "V", "1.812", "1.72", "1.908", "ilfd", "schematic, extracted ccmilfd_core"
   "vco_device_voltage", "at most 1.95", "V", "1.854", "1.8", "1.928", "vco", "schematic, extracted ccmilfd_core, vco_core"
   "locked_swing", "at least 0.5", "V", "0.7201", "0.7084", "0.6812", "core", "extracted"
   "core_band", "at least 120", "MHz", "209.2", "175.3", "151.9", "core", "extracted"

Analog pins
-----------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ref_in
     - in
     - 150 MHz reference, CMOS levels
   * - iref
     - in
     - 20 uA bias reference, sunk by the IP
   * - band0 to band3
     - in
     - VCO bank code, a set bit adds capacitance (code 15 is the lowest band)
   * - trim0 to trim2
     - in
     - CCMILFD tank trim, a set bit removes capacitance (code 7 is the fastest) and feeds the bias
       dividers of its branches in both trims
   * - vco_en
     - in
     - high runs the VCO; low stops it, so the CCMILFD runs free for the trim search
   * - loop_open
     - in
     - high holds the PFD in reset and ties the filter to vpreset; after it falls, the first
       reference edge arms the PFD
   * - vpreset
     - in
     - held near mid-window by an on-chip divider (8/17 of vdd, at most 4.6 kohm); a test input
       that may be driven through 1 kohm
   * - out_en_i, out_en_q
     - in
     - driver enables, asynchronous, synchronised and retimed inside each driver on the clock it
       carries (see Start-up and modes)
   * - outi_p, outi_n, outq_p, outq_n
     - out
     - 2.4 GHz I and Q, CML into a far-end 100 ohm
   * - fb, c300, c600
     - out
     - 150 MHz feedback and the 300 and 600 MHz divider levels, for the logic's count capture
   * - clk75
     - out
     - 75 MHz logic clock from the feedback chain
   * - quad_flag
     - out
     - high while the quadrature error exceeds 6 degrees
   * - rotation
     - out
     - high while I leads Q
   * - vdd, vss
     - supply
     - 1.8 V within 5%

Logic pins
----------

``davquad_logic`` is synthesisable SystemVerilog (``rtl/``). Its clocks come from the divider chain,
the reference and the host bus, and every crossing between them has a two-flop synchroniser or a
handshake.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - rst_n
     - in
     - reset, asserted asynchronously and released synchronously inside each clock domain
   * - clk75
     - in
     - 75 MHz logic clock from the divider chain
   * - ref_clk
     - in
     - buffered 150 MHz reference; the loss-of-reference prescaler runs on its falling edge
   * - c600, c300, fb
     - in
     - divider levels for the count capture (600 MHz clocks the capture; c300 and fb are sampled)
   * - quad_flag, rotation
     - in
     - monitor outputs, asynchronous
   * - pclk, presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB slave port, timed for 50 MHz
   * - prdata[31:0], pready, pslverr
     - out
     - APB read data and response
   * - band[3:0], trim[2:0], vco_en, loop_open, out_en
     - out
     - codes and controls to the analog pins of the same names (out_en drives both driver enables)
   * - locked, ref_lost, slip_flag, cal_fail, quad_fail
     - out
     - status flags, also readable in STATUS

While the logic is in reset its outputs hold band 8, trim 4, vco_en high, loop_open high and out_en
low.

Start-up and modes
------------------

After reset release the logic runs these steps on clk75. The analog benches hold the logic's outputs
at the levels named, and the logic bench runs the sequence against the loop model.

1. Wait until the reference has toggled for 64 periods.
2. Trim search with vco_en low: three binary decisions and a bracket comparison on 100-period counts
   of the free-running CCMILFD against TRIM_TARGET, in units of one 600 MHz period.
3. Band search with the loop open: a 4-bit binary search on 128-period counts, each compared with
   the target and with the stored free-running count, then a recount of the chosen band and both
   neighbours, then a one-code upward step that the count must follow.
4. Close the loop and wait for two consecutive windows within one count of the target. On failure
   the neighbouring bands are tried, then cal_fail is raised.
5. Locked: the drivers are enabled and the monitors armed.

The model bench runs this sequence in the RTL against the loop model fitted at each corner. Cold
start to lock takes 14.36, 15.21 and 14.37 us at tt, ss_hot and ff_cold (see Performance).

The logic's out_en drives both driver enables, and each driver times the enable on its own clock. The
enable passes a CML synchroniser of three master-slave flip-flops and then a CML retiming flip-flop,
all clocked by the driver's input-stage outputs xp and xn through 55 fF. An out_en edge is taken at a
rising crossing of xp and moves the tail current three periods later, in the half-period in which the
output pair already steers the current to out_n, the leg on which a gated driver parks it. An edge
that arrives at the synchroniser's decision instant leaves its first latch near balance. The latches
regenerate in their hold half-periods, and the second and third flip-flops give the decision two more
periods before the retiming flip-flop takes it, so the first and last pulses stay whole half-periods
(gate bench, edge runs within 0.0064 ps of the decision instant). When the driver is gated, its hold
switch opens straight from out_en, at least a period before the steering pair parks the current. When
it is enabled, the hold switch closes only after the steering has moved the current back to the output
pair, so the switch never moves current between the legs. out_en may change at any phase of the clock.
It must hold each level for at least eight clock periods (3.3 ns), longer than the gate's latency,
because the hold switch follows it at once. The logic changes it at most once a clk75 cycle.

.. list-table::
   :header-rows: 1

   * - Mode or event
     - Entered by
     - Behaviour
   * - automatic calibration
     - reset release, or COMMAND[0]
     - steps 1 to 5 above; COMMAND[0] first returns to band 8, trim 4, loop open and drivers gated
   * - manual codes
     - CONTROL[7] set before reset release or a restart
     - both searches are skipped; after the reference wait the loop closes on CONTROL[3:0] and
       CONTROL[6:4], and lock, loss of reference, slip and the monitors act as in automatic mode
   * - reference lost during steps 1 to 3
     - no prescaler activity for the flag's time (at most 16 reference periods)
     - ref_lost rises and calibration restarts from step 1 once the reference returns
   * - reference lost after closing
     - as above
     - until ref_lost rises, the pump pulls vctrl down and the VCO falls below the CCMILFD's
       locking range, so the CCMILFD stops dividing and the outputs, not yet gated, run off
       frequency. The loop then opens, vctrl is preset, the drivers are gated and the CCMILFD locks
       again to the VCO. Step 4 is repeated when the reference returns.
   * - CCMILFD slip
     - the count error accumulated over the windows while locked exceeds two counts
     - slip_flag rises, the drivers are gated and calibration restarts from step 1
   * - quadrature failure
     - quad_flag high, or rotation low (Q leading), while locked
     - quad_fail rises and FLAGS[1] is set; the drivers stay enabled
   * - calibration failure
     - no band passes the step proof, or the chosen band and both neighbours fail to lock
     - cal_fail rises and the logic stays in the failure step until COMMAND[0] or reset

Registers
---------

The register block is an APB slave on pclk (timed for 50 MHz). pready is always high and pslverr
marks an unmapped address.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Meaning
   * - 0x00
     - CONTROL
     - RW
     - 0x48
     - [3:0] manual band, [6:4] manual trim, [7] manual: skip both searches and close on these codes
   * - 0x04
     - TRIM_TARGET
     - RW
     - 400
     - [9:0] free-running count target over 100 periods (400 is 2.40 GHz)
   * - 0x08
     - STEP_MIN
     - RW
     - 2
     - [3:0] least count rise over 128 periods that passes the band-step proof
   * - 0x0C
     - COMMAND
     - WO
     - 
     - [0] restart calibration, [1] clear slip_flag and FLAGS
   * - 0x10
     - STATUS
     - RO
     - 
     - [3:0] step (1 wait, 2 trim, 3 band, 4 close, 5 locked, 6 preset, 7 hold, 8 fail), [7:4] band,
       [10:8] trim, [16] vco_en, [17] loop_open, [18] out_en, [19] locked, [20] ref_lost,
       [21] slip_flag, [22] cal_fail, [23] quad_fail
   * - 0x14
     - FLAGS
     - RO
     - 0
     - [0] reference lost since clear, [1] quadrature failure since clear
   * - 0x18
     - COUNTS
     - RO
     - 0
     - [9:0] stored free-running count, [26:16] last window count
   * - 0x1C
     - SEARCH
     - RO
     - 0
     - [3:0] band where the search ended, [7:4] band kept after the recount, [11:8] decisions where
       the target and free-running comparisons disagreed, [23:16] slip error (signed)

Loop
----

The reference of 150 MHz is compared at the PFD with the feedback, which is the VCO divided by 32:
the CCMILFD's I output (2.4 GHz), two CML dividers (1.2 GHz and 600 MHz), the CML-to-CMOS converter
(c600) and two TSPC stages (c300, then fb at 150 MHz). A third TSPC stage makes clk75. The PFD drives
a 300 uA cascoded pump into a passive third-order filter (R1 4 kohm, C1 100 pF, C2 2.5 pF, R3 2 kohm,
C3 0.2 pF), to which the VCO's varactor wells add 0.67 to 0.84 pF on vctrl (vco bench).

.. list-table:: Loop figures, model bench, fitted to block runs of each corner
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - VCO band at 4.80 GHz, vctrl
     - 8, 0.887 V
     - 7, 0.852 V
     - 10, 0.875 V
   * - VCO gain at the lock point, static (MHz/V)
     - 570
     - 532
     - 507
   * - VCO gain at the crossover, with the varactor bias lags (MHz/V)
     - 551
     - 515
     - 490
   * - pump charge gain over the first 150 ps (uA)
     - 258
     - 248
     - 278
   * - net pump charge at zero error (fC)
     - -1.2
     - +1.1
     - -0.3
   * - bandwidth (MHz)
     - 2.68
     - 2.75
     - 2.22
   * - phase margin (deg)
     - 61.0
     - 55.6
     - 62.2
   * - cold start to lock (us)
     - 14.4
     - 15.2
     - 14.4

Lock is shown on transistors in two runs of the ``loop`` bench at each corner. The ten-cycle run holds
the whole top netlist as transistors, with both extracted cores, both drivers ungated into 100 ohm and
the monitor on, and starts from the band code that the bench's own band search finds and the trim
code of the bench's own table (4, 4 and 3 at tt, ss_hot and ff_cold, where the ilfd bench now picks 4,
5 and 2), with vctrl preset from two open-loop runs of the same deck and the reference ahead
of the feedback. The settling run keeps the transistor bias, reference buffer, PFD, pump and filter,
and replaces the VCO, CCMILFD and feedback divider by a behavioural chain fitted in the same bench from
block runs at the corner, with the varactor bias lags that the model carries. It starts 250 ps late and runs 160 reference periods. The loop model, fitted from the same
block runs, is run on the same phase step. The presets, the ten-cycle run and the settling run are
solved with KLU, and the ten-cycle run starts as soon as the presets are known, beside the settling
fit's block runs.

``make loop`` runs the loop bench at tt and shows its stage lines while it runs (presets, ten-cycle
run, settling fit, settling run and model comparison, each with the time since the bench started).
The bench writes them to ``progress.log`` in its run folder, which the make target follows.

.. list-table:: Lock runs, loop bench
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - ten-cycle run: error at closing, after ten periods (ps)
     - 250, 26.0
     - 251, 24.1
     - 250, 80.6
   * - ten-cycle run: VCO cycles in ten periods, from the VCO's phase (rounded, unrounded)
     - 320, 320.023
     - 320, 320.035
     - 320, 320.016
   * - settling run: largest error over the last 20 of 160 periods (ps)
     - 10.1
     - 22.5
     - 11.1
   * - model against the settling run (% of the step)
     - 14.2
     - 13.4
     - 1.9

.. image:: lock_transient.png

VCO
---

The VCO is an NMOS cross-coupled pair (nfet_01v8_lvt) on a 2.6 nH coil, fed by a cascoded mirror
tail of 2.8 mA nominal, with a 4-bit binary MIM bank and twelve pmos varactors coupled to the tank
through 0.7 pF MIM capacitors and biased through 10 kohm from a divider (bias_hi at 0.71 and bias_lo
at 0.49 of vdd, each with 10 pF of decoupling). Half the varactors sit at bias_hi with source and drain
on vctrl, and half at bias_lo with source and drain at vss, which spreads the gain over the window. A
bank switch that is off has its nodes held at bias_lo, so they swing about that level rather than
about vdd, and the cascode at bias_hi keeps the tail's drain swing off the mirror device. The band
search picks the code nearest 4.80 GHz with vctrl held at vpreset. The vco bench runs every code with
the coil and the CCMILFD as load, at nine vctrl points from 0.4 to 1.3 V at tt and at both ends and the
middle of that window at ss_hot and ff_cold, and reports the largest voltage across every device on or
coupled to the tank (row vco_device_voltage, below 1.95 V). At tt and ss_hot that largest voltage is
the gate of an on bit's pull-down at vdd against its bank node, which the tank's ripple takes 54 and
91 mV below ground, and at ff_cold it is a bank buffer's nfet, its gate at vdd against the gate line of
an off bit 38 mV below ground. Gate to bulk exceeds it
on the core pair, whose gates sit at vdd plus the swing, and stands on ``signoff/pending``
(tank_gate_bulk).

After a step of vctrl the varactor gates first follow it through the varactors' own capacitance and
return to their bias through the gate resistors, a share of 0.14 to 0.16 of the static gain over 9 to
19 ns, and the divider's own share (1.8 to 3.3%) returns over 0.6 to 1.1 us (model bench, each VCO copy
loaded by its CCMILFD). The model and the settling run carry both lags, fitted at each corner.

.. list-table:: vco bench, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - code picked, vctrl at 4.80 GHz
     - 7, 0.800 V
     - 7, 0.878 V
     - 9, 0.820 V
   * - margin of the picked code's range beyond 4.68 to 4.92 GHz (MHz)
     - 175
     - 152
     - 139
   * - overlap of adjacent codes (% of a step)
     - 619
     - 560
     - 585
   * - gain at the lock point, static (MHz/V)
     - 554.5
     - 511.3
     - 478.7
   * - gain 4 to 8 ns after a 60 mV step (MHz/V)
     - 521.7
     - 445.8
     - 453.8
   * - varactor wells on vctrl (pF)
     - 0.78
     - 0.67
     - 0.84
   * - tank swing at the lock point (V differential peak)
     - 1.28
     - 1.14
     - 1.34
   * - tank swing over the picked code's window (V)
     - 1.22 to 1.37
     - 1.06 to 1.19
     - 1.28 to 1.44
   * - largest gate-source, gate-drain or drain-source voltage, every code (V)
     - 1.854
     - 1.800
     - 1.928
   * - largest gate to bulk, every code (V)
     - 2.61
     - 2.47
     - 2.74
   * - supply current at the lock point (mA)
     - 2.87
     - 2.77
     - 2.96

.. image:: vco_tuning.png

CCMILFD
-------

The CCMILFD is two current-mode ILFD cores joined by coupling pairs, on two 20 nH coils with a 3-bit
trim bank each. The VCO's tank drives an injection device whose current reaches each core's source
node through a MIM capacitor, so the cores' DC current does not change with the injection. The trim
search centres the free-running frequency on 2.40 GHz.

The fixed part of each tank is the gate oxide of nfet_01v8_lvt devices (w = 10.7 um, l = 1), whose
corners move the tank far less than those of MIM. The channels of each tank's capacitors share one
node, held at 0.3 of vdd from a tap of the divider that sets the injection gates at 0.7 of vdd and
decoupled by MIM against the tanks' second harmonic. Every gate then stays 0.81 to 1.66 V above its
channel over the whole swing at every corner and crossing, on the flat part of the C-V curve and
below 1.95 V. With the channels near the lvt threshold the capacitance falls as the swing grows, and
the injected tank runs faster than the free-running tank that the trim search reads. At ss and
-40 C that put the centre of the locking range about 2% above twice the free-running frequency.
With the channels at 0.3 of vdd the same rise of swing moves the tank by 0.45%.

Each trim bit is a MIM capacitor on each side of the tank (about 10 fF a side for bit 0, twice and
four times that for bits 1 and 2) joined by an NMOS switch. A set bit opens the switch. Each branch
node takes half the bit level from two 52 kohm resistors, which leaves 26 kohm for settling within a
nanosecond of a code change and keeps the node between 0 and 1.18 V at every corner and crossing. At
the full bit level the drain of the open switch would carry the tank swing on vdd, about 2.07 V
against its grounded gate at tt. The dividers draw 64 uA from each set bit across both trims at tt,
from the trim pins. Over the corners and crossings the trim search picks codes 2 to 5, which leaves
codes 0, 1, 6 and 7 spare. The largest step between adjacent codes is 1.07%, at ss_hot and ss_cold in
the ilfd table below.

The ilfd bench drives the CCMILFD from a sine at the VCO's smallest swing through 150 ohm, with every
load of I and Q attached: the first divider, the dummy load, both drivers into 100 ohm, both XOR
detectors and rot_det. It sweeps the eight codes free-running with the VCO stopped and picks the code
as the trim search does. Lock at 4.80 GHz is then decided twice, in a run from the operating point
with no kick, 29 ns long and judged on its last 10 ns, and in a kicked probe like the edge probes
below. The I-to-Q phase, the swing, the current and the device voltages are taken in the run with no
kick. Unless both lock, the bench gives no edges and the edge rows fail, because a run from the
operating point can hold the input's phase while I and Q sit far from quadrature. Otherwise each edge is walked out from 4.80 GHz on a 10 MHz grid, in steps that double
from 40 MHz until a probe fails, and the bracket is then halved to 10 MHz. Each probe starts with a
1 mA, 150 ps kick on I, which excites both rotations equally, lasts 20 ns and is judged on its last
10 ns, long enough to see a slip that starts after 12 ns. A probe is locked when the phase of I
against half the input moves by at most 1 degree a ns over the last third of its window, and at
most half as fast as over the first third plus 0.2 degree a ns. The walk stops 10% from 4.80 GHz,
the reach of the VCO's bank, and a range that reaches beyond reads as that bound. Both edges are then
moved against the picked code's residual and inward by half the largest trim step plus the count
error (0.25%).

Row ilfd_quadrature holds I ahead of Q by 87 to 93 degrees at 4.80 GHz at every corner, and row
ilfd_device_voltage holds the largest gate-source, gate-drain or drain-source voltage of every device
of the CCMILFD and its trims, and of the first stage of every load on I and Q, at or below 1.95 V.
The design aims at 48 MHz (1%) of margin on each moved edge, and only the specification's limits
gate.

.. list-table:: ilfd bench, schematic with the extracted ccmilfd_core
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - trim code picked
     - 4
     - 5
     - 2
     - 4
     - 2
   * - largest step between codes (%)
     - 0.88
     - 1.07
     - 0.75
     - 1.07
     - 0.83
   * - raw lock range (GHz)
     - 4.57 to 5.08
     - 4.61 to 5.01
     - 4.53 to 5.13
     - 4.53 to 5.06
     - 4.57 to 5.00
   * - centre against twice the free-running frequency (%)
     - +0.24
     - +0.05
     - +0.47
     - +0.39
     - -0.07
   * - moved edges (GHz)
     - 4.5888, 5.0308
     - 4.6388, 4.9628
     - 4.5512, 5.0900
     - 4.5877, 5.0449
     - 4.6113, 4.9788
   * - margin to 4.70 and 4.90 GHz (MHz)
     - 111.2, 130.8
     - 61.2, 62.8
     - 148.8, 190.0
     - 112.3, 144.9
     - 88.7, 78.8
   * - I ahead of Q at 4.80 GHz (deg)
     - 89.89
     - 89.75
     - 89.93
     - 89.83
     - 89.92
   * - swing at the VCO's smallest (V differential peak)
     - 0.72
     - 0.71
     - 0.68
     - 0.72
     - 0.62
   * - largest gate-source, gate-drain or drain-source (V)
     - 1.81
     - 1.72
     - 1.91
     - 1.73
     - 1.72
   * - largest gate to bulk (V)
     - 2.15
     - 2.06
     - 2.23
     - 2.06
     - 2.02
   * - current, locked, with both trims (mA)
     - 3.35
     - 3.22
     - 3.45
     - 3.48
     - 3.14

The ss_cold and ff_hot columns are the conditions of the ilfd rows ending in _slow_cold and _fast_hot
(see Corners and crossings). The crossings record gives ss_lowrc and ff_highrc.

Gate to bulk is printed on its own (gate_bulk_max_v) and is not judged. The tanks sit at vdd from the
coil centre taps, so every gate on I or Q (the core and coupling pairs, the gate-oxide capacitors
and the first stages of the loads) reaches vdd plus the swing against the grounded bulk, 2.02 to
2.23 V over the corners and crossings. While the channel is inverted the oxide sees the gate-source
and gate-drain voltages, which ilfd_device_voltage judges. Holding gate to bulk below 1.95 V would
take a lower tank common mode, which changes the core's topology and every load on I and Q, so it
is not made and stands open on ``signoff/pending`` (ccmilfd_gate_bulk).

The quad bench runs one mismatch sample a run, with every load of I and Q attached and quad_cmp on
the detectors. It sweeps the eight codes free-running on its own sample at the ilfd bench's time
step (code 0 for 9 ns, then 2 ns a code), picks the code with the ilfd bench's trim search, and runs
the locked deck at that code from the operating point with no kick, so a sample that prefers the
reverse rotation reads near 180 degrees. Both decks take the sample's seed, and the bench fails when
their operating points differ. A sample is locked when both waves run within 0.1% of 2.40 GHz over
the last 3 ns, I against the input and I against Q have settled within 1 and 0.2 degree of that
window's mean before it starts, and I drifts against the input by less than 0.1 degree a ns. The
locked run stops at 19.5 ns, and a sample that locked less than 3 ns before its window is run again
from the operating point to 32 ns. A sample that does not lock gives no error, and the row fails.

.. list-table:: quad bench at tt, 30 mismatch samples, schematic with the extracted ccmilfd_core
   :header-rows: 1

   * - Figure
     - Value
   * - quadrature error, mean less and plus 3 sigma (deg)
     - -1.323 to +1.354
   * - codes picked
     - 3 and 4
   * - lock time (ns)
     - 7.9 to 10.8
   * - samples run to 32 ns
     - 0

Every sample locked.

The input sensitivity, the smallest drive that locks across input frequency, is measured by ``make
ilfd_sensitivity`` at tt and set against the locking-range equation of Design of 24-GHz 0.8-V 1.51-mW
Coupling Current-Mode Injection-Locked Frequency Divider With Wide Locking Range (Section II-A). At
the measured tank Q of 6.93 the divider needs 1.7 to 2.7 times the injection ratio that the equation
gives between 4.60 and 5.00 GHz, and both are lopsided the same way (``ilfd_sensitivity.rst``). That
run was made before the tank capacitors' channels and the trim branches were biased as above
(e215d30).

.. image:: ilfd_sensitivity.png

Output drivers
--------------

Each driver has an input stage that stays biased, so the CCMILFD sees the same load whether the
driver is gated or not, and a CML output stage: a 48 um lvt pair with 200 ohm poly loads into the
far-end 100 ohm, on a tail mirrored at 186 times the 20 uA reference. The input stage's outputs xp
and xn drive the output pair, and through 55 fF they also clock the enable path. No CMOS clock
recovery loads in_p or in_n.

The tail reaches the output pair through a CML steering pair. xmen passes it to the output pair and
xmpk parks it on out_n while the driver is gated. A steering driver pulls en or enb 0.8 V below vdd,
which keeps the off half of the steering pair below 1% of the tail at ff and 125 C. It sits behind
the synchroniser and the retiming flip-flop described in Start-up and modes, and all of them take
their tails from a copy of the reference in an 8 um lvt diode, because tails mirrored from ib need
about 0.5 V at ff and 125 C. A 48 um hold switch beside xmen, opened and closed as described there,
keeps the enabled tail as high as one wide switch would. A 4 um device that is always on holds the
pair's common source near its working level while gated, so the output does not dip when the pair
takes the current back.

The gate bench opens and closes the gate at 16 clock phases each way into the far-end 100 ohm,
holding each level of out_en for 8 1/32 periods. It then places a single out_en edge each way, first
one clock period apart and then in 16 halvings onto the offset at which the handover moves to the
next cycle, which leaves the edge within 0.0064 ps of the synchroniser's decision instant. Every
pulse of those 36 runs counts towards the shortest pulse (row gated_output_pulse). Row
gated_output_notch takes the smallest magnitude of the far-end output at every sample farther than an
eighth of a period from the nearest zero crossing, ordinary pulses included, which must stay at or
above 75 mV at every corner and at ss_cold and ff_hot.

.. list-table:: gate bench, schematic, CI run of de23fab
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ss_cold
     - ff_hot
   * - shortest pulse while the gate opens or closes, all runs (% of a period)
     - 49.7
     - 49.0
     - 49.6
     - 49.6
     - 49.1
   * - shortest pulse of the edge runs, opening and closing (% of a period)
     - 49.8, 49.8
     - 49.1, 49.8
     - 49.8, 49.6
     - 49.8, 49.7
     - 49.3, 49.5
   * - lowest level an eighth of a period from every crossing, sweep (mV)
     - 123.2
     - 103.7
     - 122.0
     - 128.2
     - 111.3
   * - lowest level an eighth of a period from every crossing, edge runs (mV)
     - 122.8
     - 102.5
     - 121.9
     - 128.1
     - 110.1
   * - far-end swing, ungated (mV peak-to-peak)
     - 364.4
     - 351.8
     - 350.2
     - 406.0
     - 311.9
   * - supply, ungated and gated (mA)
     - 5.68, 5.90
     - 5.49, 5.82
     - 5.56, 5.77
     - 5.79, 6.12
     - 5.37, 5.54

The ss_cold and ff_hot columns are the conditions of the gate rows ending in _slow_cold and _fast_hot
(see Corners and crossings).

Phase noise and jitter
----------------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter
is an estimate. The ``model`` bench makes it at every corner and prints ``jitter_ps`` with one figure
for each source. Each source's phase noise at the 2.4 GHz output is found from ``.noise`` at the bias
points where that source acts, with the sensitivity of the VCO, the CCMILFD and the dividers taken from
small charge kicks in a transient (their impulse sensitivity functions, after Hajimiri and Lee, A
General Theory of Phase Noise in Electrical Oscillators). The spectra are shaped by the loop's transfer
functions, built from the fitted charge gain, VCO gain and filter impedance, and integrated from 10 kHz
to 40 MHz as sigma_t = sqrt(2 * integral of L(f)) / (2 pi 2.4 GHz). They go to ``phase_noise.csv`` in
the run folder, and ``doc/phase_noise.py`` draws them.

.. list-table::
   :header-rows: 1

   * - Source
     - Noise from
     - Path to the output
   * - pump
     - output current with both sources on and vcp at the lock point, folded by the reset overlap of
       the period at zero error (white noise by the duty, slow noise by its square)
     - N G/(1+G) over Kpd
   * - filter resistors
     - vctrl with the pump's output open and the VCO's control input as load
     - Kvco/s over (1+G)
   * - reference buffer
     - input-referred, with the input held at its threshold by a servo, over the input's slew
     - G/(1+G) in time
   * - divider chain
     - sensitivity of the rising fb edge from charge kicks into each block's output, and the
       short-circuit noise current into the output pins held at their crossing; the cml2cmos input
       pair referred to its input at 600 MHz
     - G/(1+G) in time
   * - VCO, CCMILFD
     - impulse sensitivity from charge kicks against a run without them, and device noise at the
       cycle's bias points (``bench/oscillator_noise.py``)
     - VCO by 1/(1+G) and 6.02 dB lower, CCMILFD high-passed at its locking half-width

The divider chain's sensitivity comes from two runs of the chain alone, from the first cml_div2 to
the clk75 stage with its loads, driven at 2.4 GHz by a sine at the CCMILFD's measured swing through 50
ohm. One run carries 20 Gaussian charge kicks into each block's output and the other none, on the
same time grid. With h the shift of the fb edge per coulomb, S the white noise current into the
block's held output pins and dt the part of the window that each kick stands for, a block's white
edge jitter is sigma^2 = sum of h^2 S dt / 2. The noise is taken at the output crossing for the whole
window, where the sensitivity is largest, and the stages inside a block count only through its output
pins. The reference source is taken as ideal, and the PFD's own gates, the bias block and the supply
are left out. The VCO's 1/f^3 corner rests on the small even part of its ISF and moves from run to run
(0.05, 192 and 416 kHz at tt, ss_hot and ff_cold in the run of 7e0d9b1, not repeated), which moves its share by
about 0.01 ps.

.. list-table:: Jitter estimate by source, model bench (ps rms, 10 kHz to 40 MHz at 2.4 GHz)
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
     - ff_cold
   * - total
     - 0.3138
     - 0.3999
     - 0.2520
   * - pump
     - 0.1831
     - 0.2407
     - 0.1352
   * - filter resistors
     - 0.1534
     - 0.1710
     - 0.1205
   * - reference buffer
     - 0.0086
     - 0.0096
     - 0.0085
   * - dividers
     - 0.1812
     - 0.2461
     - 0.1514
   * - VCO
     - 0.0894
     - 0.1064
     - 0.0852
   * - CCMILFD
     - 0.0233
     - 0.0268
     - 0.0206
   * - L at 100 kHz, 1 MHz, 10 MHz (dBc/Hz)
     - -116.0, -116.1, -129.4
     - -114.0, -114.4, -128.1
     - -117.5, -116.9, -131.8

.. image:: phase_noise.png

Logic implementation
--------------------

``flow/run.py`` runs the kit's stock OpenROAD flow on ``rtl/`` for the sky130hd library (bench
``flow``), timed at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) corners with a 5%
derate. The clocks are clk75 at 75 MHz, pclk at 50 MHz, ref_clk at 150 MHz (falling edge) and c600 at
600 MHz. Only the synchronised crossings are cut in ``flow/davquad_logic.sdc``. The clk75 counter copies
that the capture samples by phase are held to 3.5 c600 periods, the c300, fb and clk75 levels are
timed as inputs behind c600, and the outputs to the analog blocks are held to one clk75 period.

The parts that idle in lock are clock-gated with the kit's latch-based gate (sky130_fd_sc_hd__dlclkp_1),
instantiated through ``rtl/clock_gate.sv``. The lock detector, the slip counter, the clk75 cycle
counters, the reference prescaler, the sequencer's flags and every synchroniser and handshake stay on
their clocks' ungated branches.

.. list-table:: clock gates
   :header-rows: 1

   * - Gate
     - Clock
     - Registers
     - Clock runs
   * - capture.capture_gate
     - c600
     - count capture, 600 MHz side
     - from two reference periods before each window boundary to two after it
   * - trim_searcher.search_gate, band_searcher.search_gate
     - clk75
     - trim and band searches
     - while a search runs
   * - control.steps_gate
     - clk75
     - sequencer steps, timers, codes and controls
     - outside the locked step, and on a restart, a loss of reference or a slip
   * - capture.window_gate
     - clk75
     - boundary stamp and window count
     - at each boundary of a running window
   * - registers.config_gate
     - clk75
     - configuration word
     - when a transfer arrives, and once more to end the command pulses
   * - registers.status_gate
     - clk75
     - status word
     - when a status request finds the word changed
   * - registers.bank_gate
     - pclk
     - register bank
     - on a write or a pending transfer
   * - registers.copy_gate
     - pclk
     - status copy
     - when an acknowledge offers a word that differs from the copy

The status handshake runs continuously on the ungated pclk branch, so a single read returns the
current status, while the two copies of the status word are clocked only when it changes. Each side
compares the word it is offered with its own copy, so a copy left wrong by a reset of either side is
mended at the next acknowledge.

The capture gate and the two flip-flops of its enable synchroniser are the only ungated loads of c600.
They are placed beside the port, and ``flow/post_cts.tcl`` removes the clock buffers that clock tree
synthesis puts ahead of them, so the port drives them directly. The flip-flops that sample the c300,
fb and clk75 levels sit behind the gate. They hold only while their clock arrives less than about half
a c600 period after the port's, plus the delay of the c300 input, because c300 moves 0.13 ns after
c600 rises and is sampled on the falling edge.

The logic's power is read from the routed layout with its extracted parasitics and the kit's tt
library. The power in lock takes the activity of the RTL bench's typical cold start over four windows
from one window after lock, annotated on every port, flip-flop output and gate enable (599 pins). The
power with the tool's default activity has every clock running and every other input toggling at a
tenth of the fastest clock. The figures below come from the flow bench of the clean-clone CI run of de23fab.

.. list-table:: flow bench, routed layout
   :header-rows: 1

   * - Figure
     - Value
   * - routing violations after detailed routing (DRC and antenna)
     - 0
   * - worst setup slack, slow and fast (ns)
     - 0.166, 0.345
   * - worst hold slack, slow and fast (ns)
     - 0.171, 0.054
   * - standard-cell area (um2), utilisation
     - 30710, 35%
   * - power in lock at tt (mW): total, sequential, combinational, clock
     - 1.078, 0.564, 0.111, 0.404
   * - each clock's tree and registers in lock at tt (mW): c600, clk75, ref_clk, pclk
     - 0.111, 0.509, 0.300, 0.047
   * - of which clock trees (mW): c600, clk75, ref_clk, pclk
     - 0.035, 0.229, 0.110, 0.030
   * - power at tt with the default activity (mW): total, sequential, combinational, clock
     - 2.96, 1.15, 1.15, 0.66
   * - power at the slow and fast corners with the default activity (mW)
     - 2.33, 3.38

In lock, clk75 takes about half of the power, because its cycle counter, the boundary stamp, the lock
detector and the synchronisers run on every cycle.

Power
-----

The power row is measured in the ten-cycle run of the ``loop`` bench, with every analog block as
transistors, both drivers ungated into 100 ohm, the monitor on and the CCMILFD locked. It reads 38.16 mW
at tt against the 40 mW limit, and 35.15 mW at ss_hot and 40.11 mW at ff_cold, where the row is not
judged. The logic is not in the loop bench. The flow puts it at 1.078 mW in lock at tt in the run named
under Logic implementation, which brings the whole IP to about 39.2 mW at tt, below the 40 mW limit.

Block currents are from the schematic, with the CCMILFD and VCO cores extracted, in the block benches named
below. Each figure includes the block's own 20 uA bias input where the bench feeds one. No bench of the
sign-off prints the bias block's current, because no row uses bias_quick and ``signoff run`` skips it.
Its figure is from ``signoff sim signoff/davquad.toml bias_quick --corner tt`` on commit 6189262, and
the bias netlist and its deck have not changed since.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (mA)
     - ss_hot (mA)
     - ff_cold (mA)
     - Bench
   * - vco, at the lock point
     - 2.87
     - 2.77
     - 2.96
     - vco
   * - ccmilfd, locked, with both trims
     - 3.35
     - 3.22
     - 3.45
     - ilfd
   * - cml_div2, first
     - 0.22
     - 0.24
     - 0.21
     - dividers
   * - cml_div2, second
     - 0.22
     - 0.23
     - 0.20
     - dividers
   * - dummy_load
     - 0.22
     - 0.24
     - 0.21
     - dividers
   * - cml2cmos
     - 0.18
     - 0.18
     - 0.18
     - dividers
   * - tspc_div2, three
     - 0.04
     - 0.04
     - 0.04
     - dividers
   * - out_driver, each of two, ungated
     - 5.68
     - 5.49
     - 5.56
     - gate
   * - out_driver, each of two, gated
     - 5.90
     - 5.82
     - 5.77
     - gate
   * - xor_pd, each of two
     - 0.50
     - 0.50
     - 0.49
     - monitor
   * - quad_cmp
     - 0.08
     - 0.08
     - 0.08
     - monitor
   * - rot_det
     - 0.27
     - 0.26
     - 0.27
     - monitor
   * - cp, with the vpreset divider
     - 0.55
     - 0.53
     - 0.58
     - pump
   * - pfd
     - 0.19
     - 0.18
     - 0.19
     - pump
   * - refbuf
     - 0.02
     - 0.02
     - 0.02
     - pump
   * - bias
     - 0.28
     -
     -
     - bias_quick

Corners and crossings
---------------------

Sign-off runs every bench at tt (1.8 V, 27 C), ss_hot (ss, 1.71 V, 125 C, resistors and capacitors
high) and ff_cold (ff, 1.89 V, -40 C, resistors and capacitors low). Rows that name a crossing run
their bench again inside sign-off, ss_cold as ss_hot at -40 C and ff_hot as ff_cold at 125 C and
1.71 V. These rows hold the CCMILFD's lock edges and I-to-Q phase (the ilfd rows ending in _slow_cold
and _fast_hot), the gate's notch (gated_output_notch_slow_cold and gated_output_notch_fast_hot), the
driver's swing at ff_hot (driver_swing_fast_hot) and its shortest pulse at ss_cold
(gated_output_pulse_slow_cold). The CCMILFD locks at both crossings with I close to 90 degrees ahead
of Q (see CCMILFD), and the gate holds its notch rows at both (see Output drivers).

``make crossings`` runs every block's shortest bench once at the crossings that the ranges allow:
ss_cold (ss, 1.71 V, -40 C, passives high), ff_hot (ff, 1.71 V, 125 C, passives low), ss_lowrc (ss,
1.71 V, 125 C, passives low) and ff_highrc (ff, 1.89 V, -40 C, passives high). There the CCMILFD
locks at the code that the trim search picks, and the quad bench locks on its nominal sample at the
code that its own sweep picks. The results, failures included, are recorded in ``crossings.rst``,
which the target writes.

Coils
-----

The coils are pi models with a Q of 10 at their operating frequency (``netlist/coil.spice``) and sit
in the top netlist outside every block.

.. list-table::
   :header-rows: 1

   * - Tank
     - Inductance
     - Q at
   * - VCO
     - 2.6 nH
     - 4.8 GHz
   * - CCMILFD I and Q, each
     - 20 nH
     - 2.4 GHz

Layout
------

The CCMILFD core (``ccmilfd_core``) is the drawn part of davquad. ``layout/ccmilfd_core.py`` writes
its GDS with gdstk, and ``signoff run signoff/ccmilfd_core.toml`` checks it with Magic's full DRC
rules, the PDK's KLayout deck and netgen LVS, and extracts its capacitance. Every bench that holds the
CCMILFD simulates that extraction, with its 69 transistor fingers written as 14 instances (one for
each group of parallel fingers, with m and mult set to the group's count). The level above
(``netlist/ccmilfd.spice``), with the bias and injection-load resistors, the gate-oxide tank
capacitors and the bias capacitors, stays a schematic, as do the coils and the trim banks.

The cell is 43.85 um by 26.57 um (1165 um2). The I half is drawn and mirrored into the Q half, and the
only difference between the halves is where the vias land on the shielded met3 bus that carries I and
Q over the core pairs. Each 14 um MIM capacitor sits over the core tail that it couples to, and each
7 um one over its half of the injection tail.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
   * - i_p, i_n, q_p, q_n
     - 12.44, 12.43, 12.40, 12.40
   * - tank_p, tank_n
     - 5.81, 5.81
   * - si, sq (core sources)
     - 46.79, 46.79
   * - tj (injection tail)
     - 44.82

These figures are from the extraction of the clean-clone ``signoff run signoff/ccmilfd_core.toml`` of
010512d; the core and its script have not changed since. The
differential coupling between I and Q is 0.03 fF. Magic adds about 0.06 fF between the plates of a
MIM for each via3 cut, so the extraction simulates the coupling capacitors about 4% above their drawn
value.

.. image:: layout.png

The VCO core (``vco_core``) is drawn by ``layout/vco_core.py`` and checked by ``signoff run
signoff/vco_core.toml`` in the same way, and that configuration also judges core_band on the extracted
core alone, with its coil and the CCMILFD as load (core bench). Every bench that holds the VCO (vco,
pump, model and loop) simulates the extraction. The level above (``netlist/vco.spice``) holds the
mirror reference, the enable, the varactor bias divider with its 10 pF decoupling and the bank
drivers, and stays a schematic.

The cell is 74.2 um by 72.3 um (5365 um2). The tail, the cascode, the core pair and the four bank
switches sit on the axis, and the varactors with their gate resistors, the coupling MIMs and the bank
bits are mirrored either side. One met4 sheet joins every MIM top plate of a side to its tank node.
Fingers are as wide as each device's role allows, so Magic's extraction holds 120 MOS fingers (design
notes, Finger widths of the drawn core), which the benches simulate as 28 instances in the same way.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
   * - tank_p, tank_n
     - 126.7, 126.5
   * - vctrl
     - 121.8
   * - varactor gates (upper, lower)
     - 63.2, 62.9
   * - tail, foot (cascode source)
     - 66.5, 106.6

These figures are from the extraction of the clean-clone ``signoff run signoff/vco_core.toml`` of
da540af, 702.5 fF in all. About half of each varactor gate's figure is the met3 to met4 overlap that
Magic counts over a MIM's plates beside the MIM device.

.. image:: vco_layout.png
