# davquad

davquad is a 4.8 GHz integer-N charge-pump PLL on SKY130 that delivers 2.4 GHz I and Q clocks to the
lanes of a wide memory PHY. An NMOS cross-coupled LC VCO runs at 4.8 GHz, and a coupling current-mode
injection-locked divide-by-2 (CCMILFD) divides it into quadrature and is also the first stage of the
feedback divider. CML and TSPC dividers bring the feedback to the 150 MHz reference, a tristate PFD
drives a cascoded pump into a passive third-order filter, CML drivers with a retimed tail gate carry I
and Q off the block into 100 ohm, and a monitor of two XOR phase detectors, a comparator and a rotation
detector watches the quadrature. SystemVerilog logic on a 75 MHz clock from the divider chain trims
the CCMILFD, searches the VCO band, closes the loop and watches lock and the reference. The supply is
1.8 V within 5%, over -40 to 125 C. Every circuit is a hand-written SPICE subcircuit on the SKY130
PDK, simulated in ngspice 45. The CCMILFD core is drawn by a gdstk script (`layout/`), passes Magic
DRC and netgen LVS, and its extracted netlist replaces its schematic in every bench that holds it. The
logic goes through the kit's stock OpenROAD flow, and the integrated jitter is an estimate from
`.noise` and the impulse sensitivity functions of the VCO, the CCMILFD and the dividers. The reference
manual is `doc/datasheet.rst`.

```
 ref_in 150 MHz                                +--> out_driver I --> outi_p/n (100 ohm)
   |                                           |
 refbuf --> pfd --> cp --> lpf --> vco ==> ccmilfd ==I==> cml_div2 --> cml_div2 --> cml2cmos --> tspc_div2 x2 --+--> fb
              ^      ^             ^  ^      |  ^  ==Q==> dummy_load                     |           |            |
              |      |             |  |      |  |   +---> out_driver Q --> outq_p/n     c600        c300          +--> tspc_div2 --> clk75
              +------|--- fb 150 MHz ---------------------------------------------------------------------------+
                     |             | band   vco_en trim   I, Q --> xor_pd x2 --> quad_cmp --> quad_flag
                loop_open, vpreset                        I, Q --> rot_det --> rotation
                                         davquad_logic (rtl/): clk75, ref, c600, c300, fb, flags --> band, trim, vco_en, loop_open, out_en
```

## Results

Every figure in the table comes from one run of `.ci/run` on a clean clone of commit 6189262 (8 cores,
empty HOME), which ran `signoff run signoff/ccmilfd_core.toml` (the drawn core alone) and `signoff run
signoff/davquad.toml`, both with the verdict SIGNOFF PASS, and was printed from the two runs'
`spec/values.csv` by `python3 doc/results.py`. Source says where a figure comes from: the schematic,
the schematic with the extracted CCMILFD core (every bench that holds the CCMILFD), the extracted core
alone, the settling run, the loop model fitted to block runs of the same corner, the logic's RTL, or
the RTL through the stock flow (routed layout). The jitter rows are estimates from `.noise` and the
impulse sensitivity functions, made by the model bench. Stretch rows are printed and gate nothing; both
are met. Open items of the design, which no row of the sign-off catches, stand on `signoff/pending`.

| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| vco_covers_4g80 | at least 0 | MHz | 213.6 | 199 | 182.1 | vco | schematic, extracted ccmilfd_core |
| vco_band_4g68_4g92 | at least 120 | MHz | 213.6 | 199 | 182.1 | vco | schematic, extracted ccmilfd_core |
| vco_bank_overlap | at least 30 | % | 714.4 | 690.8 | 650 | vco | schematic, extracted ccmilfd_core |
| ilfd_lock_low | at most 4.7 | GHz | 4.589 | 4.646 | 4.541 | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_high | at least 4.9 | GHz | 5.016 | 4.941 | 5.076 | ilfd | schematic, extracted ccmilfd_core |
| quadrature_error | at least -3, at most 3 (3sigma of 30 samples) | deg | -1.196 to 1.077 | samples at tt | samples at tt | quad | schematic, extracted ccmilfd_core |
| quadrature_error_stretch (stretch) | at least -1.5, at most 1.5 (3sigma of 30 samples) | deg | -1.196 to 1.077 | samples at tt | samples at tt | quad | schematic, extracted ccmilfd_core |
| reference_spur | at most -42 | dBc | -79.29 | -73.32 | -79.14 | pump | schematic |
| jitter | at most 1.5 | ps | 0.3156 | 0.4006 | 0.2589 | model | model, estimate from .noise and the ISF |
| jitter_stretch (stretch) | at most 1.2 | ps | 0.3156 | 0.4006 | 0.2589 | model | model, estimate from .noise and the ISF |
| cold_start | at most 30 | us | 14.11 | 14.11 | 14.09 | model | model |
| loss_of_reference_flag | at most 16 | periods | 9.273 | 9.064 | 11.43 | model | model |
| gated_output_pulse | at least 45 | % | 49.87 | 49.91 | 48.36 | gate | schematic |
| power | at most 40 | mW | 35.73 | n/a | n/a | loop | schematic, extracted ccmilfd_core |
| lock_count_typical | 320 | cycles | 320 | n/a | n/a | loop | schematic, extracted ccmilfd_core |
| lock_correction_typical | at most 0.8 | ratio | 0.2395 | n/a | n/a | loop | schematic, extracted ccmilfd_core |
| lock_count | 320 | cycles | 320 | 320 | 320 | loop | schematic, extracted ccmilfd_core |
| lock_correction | at most 0.8 | ratio | 0.2395 | 0.1731 | 0.3653 | loop | schematic, extracted ccmilfd_core |
| settled_lock | at most 50 | ps | 6.731 | 18.5 | 9.938 | loop | settling run |
| model_agreement | at most 20 | % | 8.97 | 3.9 | 10.89 | loop | model against settling run |
| logic_bench | at most 0 | failures | 0 | n/a | n/a | logic | RTL |
| logic_reset | at most 0 | outputs | 0 | n/a | n/a | logic | RTL |
| flow_routing | at most 0 | violations | 0 | n/a | n/a | flow | RTL through the flow |
| flow_setup_slack | at least 0 | ns | 0.0737 | n/a | n/a | flow | RTL through the flow |
| flow_hold_slack | at least 0 | ns | 0.0954 | n/a | n/a | flow | RTL through the flow |
| model_phase_margin | at least 45 | deg | 63.42 | 58.81 | 64.75 | model | model |
| model_phase_margin_typical | at least 45 | deg | 63.42 | n/a | n/a | model | model |
| ilfd_swing | at least 0.5 | V | 0.7408 | 0.7737 | 0.661 | ilfd | schematic, extracted ccmilfd_core |
| divider_points | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| divider_points_typical | at most 0 | points | 0 | n/a | n/a | dividers | schematic |
| divider_start | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| driver_swing | at least 300 | mV | 370.8 | 345.7 | 349.4 | gate | schematic |
| monitor_flag | at most 0 | decisions | 0 | 0 | 0 | monitor | schematic |
| monitor_rotation | at most 0 | samples | 0 | 0 | 0 | monitor | schematic |
| pump_closing | at least 1 | flag | 1 | 1 | 1 | pump | schematic |
| pump_closing_lag | at most 100 | ps | 8.719 | 1.539 | 6.608 | pump | schematic |
| pump_closing_lead | at least 1 | flag | 1 | 1 | 1 | pump | schematic |
| gated_output_pulse_typical | at least 45 | % | 49.87 | n/a | n/a | gate | schematic |
| driver_swing_fast_hot | at least 300 | mV | n/a | n/a | 309.1 | gate | schematic |
| gated_output_pulse_slow_cold | at least 45 | % | n/a | 49.92 | n/a | gate | schematic |
| locked_swing | at least 0.5 | V | 0.7408 | 0.7737 | 0.661 | core | extracted |

The ten-cycle runs (bench `loop`) hold the whole top netlist as transistors, with the extracted
CCMILFD core, both drivers ungated into 100 ohm and the monitor on. Each starts from the band and trim
codes that the block benches pick (band 7, 5 and 10, trim 4, 4 and 3 at tt, ss_hot and ff_cold), with
vctrl preset from two open-loop runs of the same deck (0.859, 0.830, 0.897 V). The reference starts ahead of the
feedback by 138, 250 and 250 ps, and the error after ten periods was 33.0, 43.3 and 91.3 ps. The first feedback edge is not
smooth in vctrl, so the start at tt lies 112 ps short of the 250 ps aimed at (design notes, Loop bench).
The settling runs (same bench) keep the transistor bias, reference buffer, PFD, pump, filter and last
TSPC stage, and replace the VCO, CCMILFD and feedback divider by a behavioural chain fitted in the same
bench from block runs at the corner. They start 250 ps late and run 180 reference periods, and the
largest error over the last 20 periods is the settled_lock figure. The model, fitted from the same block
runs, is run on the same phase step, and model_agreement is the largest difference between the two,
over the periods until the settling run is within 10% of its start, as a share of the start error.
`doc/lock_transient.png` shows both runs at tt.

The power row holds the analog blocks as transistors. The flow puts the logic at 5.48 mW at tt
with the tool's default activity, which brings the whole IP to about 41.2 mW, above the 40 mW
of the power row; this stands on `signoff/pending` (power_with_logic).

Block figures of the same CI run, from the schematic with the extracted CCMILFD core except the
model's and the flow's:

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| vco | band picked, vctrl at 4.80 GHz | 7, 0.851 V | 5, 0.825 V | 10, 0.885 V | vco |
| vco | gain at the lock point | 573 MHz/V | 540 MHz/V | 539 MHz/V | vco |
| vco | varactor wells on vctrl | 0.50 pF | 0.47 pF | 0.51 pF | vco |
| vco | tank swing at the lock point | 1.31 V | 1.27 V | 1.30 V | vco |
| ccmilfd | trim code picked, residual | 4, +0.32% | 4, +0.31% | 3, +0.20% | ilfd |
| ccmilfd | largest trim step | 0.98% | 1.23% | 0.83% | ilfd |
| ccmilfd | centre of the locking range against free running | +0.10% | -0.10% | +0.22% | ilfd |
| ccmilfd | I ahead of Q | 89.89 deg | 89.61 deg | 89.94 deg | ilfd |
| dividers | delay from the 2.4 GHz input to fb | 0.83 ns | 1.06 ns | 0.66 ns | dividers |
| cp | up and down mismatch over 0.4 to 1.3 V | 3.2% | 3.0% | 2.9% | pump |
| cp | net charge over 300 uA times the error, 20 ps to 1 ns | 0.90 to 1.01 | 0.91 to 0.99 | 0.89 to 1.01 | pump |
| cp | vpreset, its Thevenin resistance | 0.847 V, 3.9 kohm | 0.805 V, 4.6 kohm | 0.889 V, 3.3 kohm | pump |
| loop | net charge at zero error, model bench's pump table | -0.5 fC | +1.9 fC | -0.1 fC | model |
| loop | bandwidth at the fitted lock point | 2.93 MHz | 2.96 MHz | 2.45 MHz | model |
| loop | ten-cycle ratio of the model | 0.210 | 0.182 | 0.294 | model |
| logic | standard-cell area, power at tt (routed) | 31810 um2, 5.48 mW | n/a | n/a | flow |

Integrated jitter, estimated by source at the 2.4 GHz output from 10 kHz to 40 MHz (model bench of the
same run, ps rms):

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| total | 0.316 | 0.401 | 0.259 |
| pump | 0.184 | 0.244 | 0.139 |
| filter resistors | 0.150 | 0.170 | 0.121 |
| reference buffer | 0.009 | 0.010 | 0.009 |
| dividers | 0.187 | 0.251 | 0.157 |
| VCO | 0.086 | 0.091 | 0.088 |
| CCMILFD | 0.022 | 0.026 | 0.021 |

The drawn core moved the CCMILFD's figures as follows. These come from the clean-clone run of 010512d
(extracted) and from `signoff sim signoff/davquad.toml BENCH --schematic` (and `signoff/ccmilfd_core.toml
core --schematic`) on that commit; the CCMILFD, its core and the loads on I and Q that these benches
hold have not changed since, apart from the output drivers' tail, which sits behind their input stage.

| Figure | Schematic tt / ss_hot / ff_cold | Extracted tt / ss_hot / ff_cold | Bench |
|---|---|---|---|
| trim code picked | 2 / 2 / 2 | 4 / 4 / 3 | ilfd |
| ilfd_lock_low (GHz) | 4.577 / 4.629 / 4.539 | 4.590 / 4.646 / 4.541 | ilfd |
| ilfd_lock_high (GHz) | 5.049 / 4.960 / 5.092 | 5.016 / 4.941 / 5.076 | ilfd |
| ilfd_swing (V) | 0.712 / 0.723 / 0.700 | 0.741 / 0.774 / 0.661 | ilfd |
| locked_swing (V) | 0.712 / 0.723 / 0.700 | 0.741 / 0.774 / 0.661 | core |
| quadrature_error, 3sigma of 30 samples at tt (deg) | -1.581 to +1.435 | -1.196 to +1.077 | quad |

The drawn core adds about 12.4 fF of wiring on each of I and Q, which lowers the free-running frequency
by about two trim codes. The quad deck runs at the extracted core's code (trim 4), so its schematic
figure comes from two codes above the schematic's own pick. Every binding row is met on both; the
quadrature stretch row (1.5 degrees) is missed on the schematic at that code.

The crossings of the supply, temperature and process ranges that the sign-off corners leave out are
run by `make crossings` (doc/crossings.rst, make crossings on 6189262). Two cases stay open there and stand on
`signoff/pending`: at ss, -40 C and slow passives the CCMILFD's low edge is 4.797 GHz, and the quad
deck's 17 ns run ends before the CCMILFD locks at three crossings. The CCMILFD's input sensitivity is
measured by `make ilfd_sensitivity` against the locking-range equation of its paper
(doc/ilfd_sensitivity.rst, a run on the work tree at a2ab6b5 whose cells have not changed since): the divider needs 1.7 to 2.7 times the injection ratio that the
equation gives between 4.60 and 5.00 GHz. `signoff run --release` on the same commit is recorded in
the design notes (Release run).

Block currents and the reference manual are in `doc/datasheet.rst`. `doc/lock_transient.png` (the tt
ten-cycle and settling runs), `doc/vco_tuning.png` (the vco bench at tt) and `doc/phase_noise.png` (the
model bench at ss_hot, the corner with the most jitter) were drawn from the CI run's build folder by
`make plots`, and `doc/layout.png` from the GDS by `layout/plot.py`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Magic and netgen (the drawn core's DRC, LVS and extraction), Icarus Verilog, Yosys with its built-in
`read_slang`, OpenROAD with the stock flow scripts in `$FLOW_HOME` (the logic's flow), Python 3 and
`signoff`, the sign-off command, which judges the benches against the specification's limits in
`signoff/davquad.limits.toml` and `signoff/ccmilfd_core.limits.toml`. The last line of `signoff run`
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on `signoff/pending`.

Run the main job, the loop bench at the typical corner (the ten-cycle transistor run, the settling
run and the model against it), after building the core's GDS:

    make loop

It prints the loop's figures and the rows that they feed.

Pass the tests (pytest on the measurement, layout, flow and model code, then `signoff run` whole on
`signoff/ccmilfd_core.toml` and on `signoff/davquad.toml`):

    make test

Both install the Python packages they need first (`requirements.txt`; gdstk draws the core, cocotb
drives the logic against the loop model). CI runs `.ci/run`, which installs make, Icarus, Magic and
netgen where they are missing, calls `make test`, prints `signoff/pending`, the CPU time of the whole
run and the run times of the ten-cycle runs, and fails unless both verdicts are `SIGNOFF PASS` or
`SIGNOFF OPEN`.

Longer sweeps are make targets outside CI, and their results, failures included, are recorded in
`doc/`: `make crossings` runs every block's shortest bench at the crossings of the supply,
temperature and process ranges (`doc/crossings.rst`), and `make ilfd_sensitivity` measures the
CCMILFD's input sensitivity against its locking-range equation (`doc/ilfd_sensitivity.rst`). `make
plots` redraws the datasheet's plots from the last `signoff run` in `build/`.

The clean-clone run named above took 2093 s on 8 cores and 138.5 core-minutes of CPU (user plus
system), under the 150 core-minutes that a 2-core machine can finish within CI's 120 minutes. Sign-off
runs four jobs at once (`JOBS` in the Makefile) and the loop bench two simulations, because the same
run with eight jobs and four simulations took 1790 s but 154 core-minutes, the benches' CPU time
growing by about a third on a machine loaded beyond its cores (design notes, Simulation time). In this
run the loop bench took 1021, 993 and 1076 s of CPU at tt, ss_hot and ff_cold, the model bench 310,
312 and 351 s, and the flow 749 s.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, the coil model (`coil.spice`) and the top (`davquad.spice`); the CCMILFD is the drawn `ccmilfd_core` inside `ccmilfd.spice` |
| `layout/` | the gdstk script of the CCMILFD core and the script that draws its picture |
| `bench/` | block benches, the loop bench (`loop.py`), the model bench (`model.py`) and their measurement code |
| `rtl/` | the calibration and lock logic |
| `verif/` | the Icarus reset test, the cocotb bench of the logic around the model, and its harness |
| `model/` | the edge-by-edge loop model, its fitting code and the phase-noise arithmetic of the jitter estimate |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the logic |
| `sweep/` | the crossings sweep and the configurations of the two sweeps, which add their corners or bench to the project's configurations |
| `signoff/` | the two configurations (the whole design, and the drawn core alone), the locked limits copies and the pending list |
| `tests/` | pytest tests of the measurement, layout, fitting and model code, with `cases/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, the records of the two sweeps, plots and their scripts, and the script that prints the results table |
