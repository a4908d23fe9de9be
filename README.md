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
DRC and netgen LVS, and its extracted netlist replaces its schematic in every bench that holds it.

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

Every figure in the table comes from one run of `.ci/run` on a clean clone of commit 010512d (8 cores,
empty HOME), which ran `signoff run signoff/ccmilfd_core.toml` (the drawn core alone, verdict
SIGNOFF PASS) and `signoff run signoff/davquad.toml` (verdict SIGNOFF OPEN), and was printed from the
two runs' `spec/values.csv` by `python3 doc/results.py`. Source says where a figure comes from: the
schematic, the schematic with the extracted CCMILFD core (every bench that holds the CCMILFD), the
extracted core alone, the settling run, the loop model fitted to block runs of the same corner, or the
logic's RTL. "not measured" marks a row whose part is not built yet; each such row stands on
`signoff/pending` with its reason.

| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| vco_covers_4g80 | at least 0 | MHz | 213.6 | 199 | 182.1 | vco | schematic, extracted ccmilfd_core |
| vco_band_4g68_4g92 | at least 120 | MHz | 213.6 | 199 | 182.1 | vco | schematic, extracted ccmilfd_core |
| vco_bank_overlap | at least 30 | % | 714.4 | 690.8 | 650 | vco | schematic, extracted ccmilfd_core |
| ilfd_lock_low | at most 4.7 | GHz | 4.59 | 4.646 | 4.541 | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_high | at least 4.9 | GHz | 5.016 | 4.941 | 5.076 | ilfd | schematic, extracted ccmilfd_core |
| quadrature_error | at least -3, at most 3 (3sigma of 30 samples) | deg | -1.196 to 1.077 | samples at tt | samples at tt | quad | schematic, extracted ccmilfd_core |
| quadrature_error_stretch (stretch) | at least -1.5, at most 1.5 (3sigma of 30 samples) | deg | -1.196 to 1.077 | samples at tt | samples at tt | quad | schematic, extracted ccmilfd_core |
| reference_spur | at most -42 | dBc | -72.75 | -69.8 | -75.83 | pump | schematic |
| jitter | at most 1.5 | ps | not measured | not measured | not measured | model | model |
| jitter_stretch (stretch) | at most 1.2 | ps | not measured | not measured | not measured | model | model |
| cold_start | at most 30 | us | 14.09 | 14.09 | 14.92 | model | model |
| loss_of_reference_flag | at most 16 | periods | 7.122 | 11.07 | 11.43 | model | model |
| gated_output_pulse | at least 45 | % | 49.87 | 49.91 | 48.45 | gate | schematic |
| power | at most 40 | mW | 34.08 | n/a | n/a | loop | schematic, extracted ccmilfd_core |
| lock_count_typical | 320 | cycles | 320 | n/a | n/a | loop | schematic, extracted ccmilfd_core |
| lock_correction_typical | at most 0.8 | ratio | 0.2875 | n/a | n/a | loop | schematic, extracted ccmilfd_core |
| lock_count | 320 | cycles | 320 | 320 | 320 | loop | schematic, extracted ccmilfd_core |
| lock_correction | at most 0.8 | ratio | 0.2875 | 0.2042 | 0.3647 | loop | schematic, extracted ccmilfd_core |
| settled_lock | at most 50 | ps | 4.315 | 6.866 | 3.422 | loop | settling run |
| model_agreement | at most 20 | % | 8.88 | 3.63 | 12.14 | loop | model against settling run |
| logic_bench | at most 0 | failures | 0 | n/a | n/a | logic | RTL |
| logic_reset | at most 0 | outputs | 0 | n/a | n/a | logic | RTL |
| flow_routing | at most 0 | violations | not measured | n/a | n/a | flow | RTL through the flow |
| flow_setup_slack | at least 0 | ns | not measured | n/a | n/a | flow | RTL through the flow |
| flow_hold_slack | at least 0 | ns | not measured | n/a | n/a | flow | RTL through the flow |
| model_phase_margin | at least 45 | deg | 63.3 | 58.6 | 64.78 | model | model |
| ilfd_swing | at least 0.5 | V | 0.7407 | 0.7737 | 0.6609 | ilfd | schematic, extracted ccmilfd_core |
| divider_points | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| divider_start | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| driver_swing | at least 300 | mV | 337.9 | 320.5 | 316.4 | gate | schematic |
| monitor_flag | at most 0 | decisions | 0 | 0 | 0 | monitor | schematic |
| monitor_rotation | at most 0 | samples | 0 | 0 | 0 | monitor | schematic |
| pump_closing | at least 1 | flag | 1 | 1 | 1 | pump | schematic |
| pump_closing_lag | at most 100 | ps | 6.433 | 3.239 | 5.177 | pump | schematic |
| pump_closing_lead | at least 1 | flag | 1 | 1 | 1 | pump | schematic |
| locked_swing | at least 0.5 | V | 0.7407 | 0.7737 | 0.6609 | core | extracted |

The ten-cycle runs (bench `loop`) hold the whole top netlist as transistors, with the extracted
CCMILFD core, both drivers ungated into 100 ohm and the monitor on. Each starts from the band and trim
codes that the block benches pick (band 7, 5 and 10, trim 4, 4 and 3 at tt, ss_hot and ff_cold), with
vctrl preset from three open-loop runs of the same deck (0.859, 0.830 and 0.897 V). The reference
starts ahead of the feedback by 295, 250 and 250 ps, and the error after ten periods was 84.9, 51.1 and
91.2 ps. The runs use 4 ps steps, because the same deck at tt gave 320 cycles and a ratio of 0.3531 at
1 ps against 0.3684 at 4 ps, before the core was drawn (design notes, Loop).

The settling runs (same bench) keep the transistor bias, reference buffer, PFD, pump, filter and last
TSPC stage, and replace the VCO, CCMILFD and feedback divider by a behavioural chain fitted in the same
bench from block runs at the corner: a static tuning curve of 604, 577 and 540 MHz/V at the lock
point, of which 80, 89 and 74% acts at once after a step of vctrl, 0.69, 0.57 and 0.73 pF on vctrl,
and the chain's delay and edge. They start 250 ps late at the fitted lock point and run 180 reference
periods (1.2 us), and the largest error over the last 20 periods is the settled_lock figure. The
model, fitted from the same block runs, is run on the same phase step, and model_agreement is the
largest difference between the two, over the periods until the settling run is within 10% of its
start (14, 12 and 17 periods), as a share of the start error. `doc/lock_transient.png` shows both runs
at tt.

The drawn core moved the CCMILFD's figures as follows. Schematic figures are from `signoff sim
signoff/davquad.toml BENCH --schematic` (and `signoff/ccmilfd_core.toml core --schematic`) on the same
commit, run after CI; extracted figures are from the CI run above.

| Figure | Schematic tt / ss_hot / ff_cold | Extracted tt / ss_hot / ff_cold | Bench |
|---|---|---|---|
| trim code picked | 2 / 2 / 2 | 4 / 4 / 3 | ilfd |
| ilfd_lock_low (GHz) | 4.577 / 4.629 / 4.539 | 4.590 / 4.646 / 4.541 | ilfd |
| ilfd_lock_high (GHz) | 5.049 / 4.960 / 5.092 | 5.016 / 4.941 / 5.076 | ilfd |
| ilfd_swing (V) | 0.712 / 0.723 / 0.700 | 0.741 / 0.774 / 0.661 | ilfd |
| locked_swing (V) | 0.712 / 0.723 / 0.700 | 0.741 / 0.774 / 0.661 | core |
| quadrature_error, 3sigma of 30 samples at tt (deg) | -1.581 to +1.435 | -1.196 to +1.077 | quad |
| lock_correction (ratio) | 0.370 / 0.251 / 0.505 | 0.288 / 0.204 / 0.365 | loop |
| power at tt (mW) | 34.14 | 34.08 | loop |
| settled_lock (ps) | 3.37 / 7.48 / 2.31 | 4.32 / 6.87 / 3.42 | loop |
| model_agreement (%) | 6.68 / 7.02 / 8.78 | 8.88 / 3.63 / 12.14 | loop |

The drawn core adds about 12.4 fF of wiring on each of I and Q, which lowers the free-running frequency
by about two trim codes. The quad deck and the loop bench run at the extracted core's codes (trim 4 in
the quad deck, 4, 4 and 3 in the loop), so their schematic figures come from two codes above the
schematic's own pick, and were not rerun at its codes. Every binding row is met on both; the
quadrature stretch row (1.5 degrees) is missed on the schematic at that code.

Block figures of the same CI run, from the schematic with the extracted CCMILFD core except the
model's:

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| vco | band picked, vctrl at 4.80 GHz | 7, 0.851 V | 5, 0.825 V | 10, 0.885 V | vco |
| vco | gain at the lock point | 573 MHz/V | 540 MHz/V | 539 MHz/V | vco |
| vco | varactor wells on vctrl | 0.50 pF | 0.47 pF | 0.51 pF | vco |
| ccmilfd | trim code picked, residual | 4, +0.32% | 4, +0.31% | 3, +0.20% | ilfd |
| ccmilfd | largest trim step | 0.98% | 1.23% | 0.83% | ilfd |
| ccmilfd | centre of the locking range against free running | +0.10% | -0.10% | +0.22% | ilfd |
| ccmilfd | I ahead of Q | 89.89 deg | 89.61 deg | 89.94 deg | ilfd |
| dividers | delay from the 2.4 GHz input to fb | 0.83 ns | 1.06 ns | 0.66 ns | dividers |
| cp | up and down mismatch over 0.4 to 1.3 V | 2.9% | 4.1% | 3.3% | pump |
| cp | net charge over 300 uA times the error, 20 ps to 1 ns | 0.90 to 0.99 | 0.92 to 0.99 | 0.89 to 1.02 | pump |
| cp | vpreset, its Thevenin resistance | 0.847 V, 3.9 kohm | 0.805 V, 4.6 kohm | 0.889 V, 3.3 kohm | pump |
| loop | net charge at zero error, model bench's pump table | -3.7 fC | -1.8 fC | -2.1 fC | model |
| loop | bandwidth at the fitted lock point | 2.97 MHz | 2.99 MHz | 2.51 MHz | model |
| loop | ten-cycle ratio of the model | 0.231 | 0.213 | 0.290 | model |

The model corrects a phase step somewhat faster than the transistors (ten-cycle ratio 0.23 against
0.29 at tt), because the whole deck's open-loop runs read a VCO gain near 516 MHz/V at tt where the
VCO decks of the model and the settling run read 584 to 604 MHz/V. The cause is open (design notes,
Loop model). Block currents and the layout are in `doc/datasheet.rst`. `doc/lock_transient.png` (the
tt ten-cycle and settling runs) and `doc/vco_tuning.png` (the vco bench at tt) were drawn from the CI
run's build folder by `doc/plots.py`, and `doc/layout.png` from the GDS by `layout/plot.py`; `make
plots` calls both on the last run in `build/`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Magic and netgen (the drawn core's DRC, LVS and extraction), Icarus Verilog, Yosys, Python 3 and
`signoff`, the sign-off command, which judges the benches against the specification's limits in
`signoff/davquad.limits.toml` and `signoff/ccmilfd_core.limits.toml`. The last line of `signoff run`
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on `signoff/pending`.

Run the main job, the loop bench at the typical corner (the ten-cycle transistor run, the settling
run and the model against it), after building the core's GDS:

    make loop

It prints the loop's figures and the rows that they feed.

Pass the tests (pytest on the measurement, layout and model code, then `signoff run` whole on
`signoff/ccmilfd_core.toml` and on `signoff/davquad.toml`):

    make test

Both install the Python packages they need first (`requirements.txt`; gdstk draws the core, cocotb
drives the logic against the loop model). CI runs `.ci/run`, which installs make, Magic and netgen
where they are missing, calls `make test`, prints `signoff/pending`, the CPU time of the whole run and
the run times of the ten-cycle runs, and fails unless both verdicts are `SIGNOFF PASS` or
`SIGNOFF OPEN`.

The clean-clone run named above took 1772 s on 8 cores and 146 core-minutes of CPU (user plus
system), under the 150 core-minutes that a 2-core machine can finish within CI's 120 minutes, with
little margin. Another loop run shared the machine for the first 10 minutes. The drawn core's
configuration took about 2 minutes of the wall time. In the loop bench, with one ngspice thread a run, the
ten-cycle runs took 264 s (three open-loop runs side by side) and 498 s (closed) at tt, 265 s and
462 s at ss_hot, and 311 s and 472 s at ff_cold, or 860, 827 and 955 s of CPU, and the settling run's
fit and run 335, 318 and 348 s of CPU beside them.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, the coil model (`coil.spice`) and the top (`davquad.spice`); the CCMILFD is the drawn `ccmilfd_core` inside `ccmilfd.spice` |
| `layout/` | the gdstk script of the CCMILFD core and the script that draws its picture |
| `bench/` | block benches, the loop bench (`loop.py`), the model bench (`model.py`) and their measurement code |
| `rtl/` | the calibration and lock logic |
| `verif/` | the Icarus reset test, the cocotb bench of the logic around the model, and its harness |
| `model/` | the edge-by-edge loop model and its fitting code |
| `signoff/` | the two configurations (the whole design, and the drawn core alone), the locked limits copies and the pending list |
| `tests/` | pytest tests of the measurement, layout, fitting and model code, with `cases/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, plots and the script that prints the results table |
