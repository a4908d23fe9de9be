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
PDK, simulated in ngspice 45.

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

Every figure in the table comes from one run of `signoff run signoff/davquad.toml` through `.ci/run`
on a clean clone of commit d1386d3 (8 cores, empty HOME), and was printed from that run's
`spec/values.csv` by `python3 doc/results.py`. Source says where a figure comes from: the schematic
(no block is drawn yet, so nothing is extracted), the loop model fitted to schematic block benches of
the same corner, or the logic's RTL. "not measured" marks a row whose part is not built yet; each such
row stands on `signoff/pending` with its reason. The ilfd and quad rows ask for the extracted CCMILFD
core and are judged on the schematic until the core is drawn.

| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| vco_covers_4g80 | at least 0 | MHz | 194.6 | 166.6 | 163.6 | vco | schematic |
| vco_band_4g68_4g92 | at least 120 | MHz | 194.6 | 166.6 | 163.6 | vco | schematic |
| vco_bank_overlap | at least 30 | % | 703.4 | 689.2 | 650 | vco | schematic |
| ilfd_lock_low | at most 4.7 | GHz | 4.575 | 4.632 | 4.53 | ilfd | schematic |
| ilfd_lock_high | at least 4.9 | GHz | 5.001 | 4.958 | 5.048 | ilfd | schematic |
| quadrature_error | at least -3, at most 3 (3sigma of 30 samples) | deg | -1.012 to 1.01 | samples at tt | samples at tt | quad | schematic |
| quadrature_error_stretch (stretch) | at least -1.5, at most 1.5 (3sigma of 30 samples) | deg | -1.012 to 1.01 | samples at tt | samples at tt | quad | schematic |
| reference_spur | at most -42 | dBc | -72.75 | -69.8 | -75.83 | pump | schematic |
| jitter | at most 1.5 | ps | not measured | not measured | not measured | model | model |
| jitter_stretch (stretch) | at most 1.2 | ps | not measured | not measured | not measured | model | model |
| cold_start | at most 30 | us | 14.09 | 14.09 | 14.07 | model | model |
| loss_of_reference_flag | at most 16 | periods | 7.28 | 11.23 | 9.284 | model | model |
| gated_output_pulse | at least 45 | % | 49.87 | 49.91 | 48.45 | gate | schematic |
| power | at most 40 | mW | 33.27 | n/a | n/a | loop | schematic |
| lock_count_typical | 320 | cycles | 320 | n/a | n/a | loop | schematic |
| lock_correction_typical | at most 0.8 | ratio | 0.3684 | n/a | n/a | loop | schematic |
| lock_count | 320 | cycles | 320 | 320 | 320 | loop | schematic |
| lock_correction | at most 0.8 | ratio | 0.3684 | 0.1334 | 0.4939 | loop | schematic |
| settled_lock | at most 50 | ps | not measured | not measured | not measured | loop | schematic |
| model_agreement | at most 20 | % | not measured | not measured | not measured | loop | schematic |
| logic_bench | at most 0 | failures | 0 | n/a | n/a | logic | RTL |
| logic_reset | at most 0 | outputs | 0 | n/a | n/a | logic | RTL |
| flow_routing | at most 0 | violations | not measured | n/a | n/a | flow | RTL through the flow |
| flow_setup_slack | at least 0 | ns | not measured | n/a | n/a | flow | RTL through the flow |
| flow_hold_slack | at least 0 | ns | not measured | n/a | n/a | flow | RTL through the flow |
| model_phase_margin | at least 45 | deg | 64.58 | 58.72 | 63.72 | model | model |
| ilfd_swing | at least 0.5 | V | 0.6377 | 0.7091 | 0.5434 | ilfd | schematic |
| divider_points | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| divider_start | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| driver_swing | at least 300 | mV | 337.9 | 320.5 | 316.4 | gate | schematic |
| monitor_flag | at most 0 | decisions | 0 | 0 | 0 | monitor | schematic |
| monitor_rotation | at most 0 | samples | 0 | 0 | 0 | monitor | schematic |
| pump_closing | at least 1 | flag | 1 | 1 | 1 | pump | schematic |
| pump_closing_lag | at most 100 | ps | 6.433 | 3.239 | 5.177 | pump | schematic |
| pump_closing_lead | at least 1 | flag | 1 | 1 | 1 | pump | schematic |

The ten-cycle runs (bench `loop`) hold the whole top netlist as transistors, with both drivers ungated
into 100 ohm and the monitor on. Each starts from the band and trim codes that the block benches pick
(band 7, 6 and 10, trim 4, 4 and 3 at tt, ss_hot and ff_cold), with vctrl preset from three open-loop
runs of the same deck (0.820, 0.892 and 0.853 V) and the reference 250 ps ahead of the feedback. The
error after ten periods was 92.1, 33.4 and 123.5 ps. The runs use 4 ps steps, because the same deck at
tt gave 320 cycles and a ratio of 0.3531 at 1 ps against 0.3684 at 4 ps (design notes, Loop).

Block figures of the same run, all from the schematic except the model's:

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| vco | band picked, vctrl at 4.80 GHz | 7, 0.813 V | 6, 0.882 V | 10, 0.844 V | vco |
| vco | gain at the lock point | 577 MHz/V | 510 MHz/V | 518 MHz/V | vco |
| vco | varactor wells on vctrl | 0.52 pF | 0.45 pF | 0.53 pF | vco |
| ccmilfd | trim code picked, residual | 4, +0.21% | 4, +0.38% | 3, -0.03% | ilfd |
| ccmilfd | largest trim step | 1.02% | 1.21% | 0.80% | ilfd |
| ccmilfd | centre of the locking range against free running | -0.21% | -0.07% | -0.18% | ilfd |
| ccmilfd | I ahead of Q | 89.92 deg | 89.68 deg | 89.96 deg | ilfd |
| dividers | delay from the 2.4 GHz input to fb | 0.83 ns | 1.06 ns | 0.66 ns | dividers |
| cp | up and down mismatch over 0.4 to 1.3 V | 2.9% | 4.1% | 3.3% | pump |
| cp | net charge over 300 uA times the error, 20 ps to 1 ns | 0.90 to 0.99 | 0.92 to 0.99 | 0.89 to 1.02 | pump |
| cp | vpreset, its Thevenin resistance | 0.847 V, 3.9 kohm | 0.805 V, 4.6 kohm | 0.889 V, 3.3 kohm | pump |
| loop | bandwidth at the fitted lock point | 2.62 MHz | 2.97 MHz | 1.80 MHz | model |

The model's pump fit reads about 10 times the net charge at zero error that the pump bench reads, and
the model predicts ten-cycle ratios of 0.79, 0.92 and 0.74 against 0.37, 0.13 and 0.49 on
transistors. The cause is open (design notes, Loop model). The model's comparison with the settling
run is not built yet. Block currents are in `doc/datasheet.rst`. `doc/lock_transient.png` (the tt
ten-cycle run) and `doc/vco_tuning.png` (the vco bench at tt) were drawn from that run's build folder
by `doc/plots.py`, which `make plots` calls on the last run in `build/`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Icarus Verilog, Yosys, Python 3 and `signoff`, the sign-off command, which judges the benches against
the specification's limits in `signoff/davquad.limits.toml`. The last line of `signoff run` is its
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on
`signoff/pending`.

Run the main job, ten reference cycles of the whole transistor loop at the typical corner:

    make loop

It prints the loop's figures and the rows that they feed. `signoff sim` exits non-zero while the
settling and model-agreement rows of the same bench are unmeasured (they stand on `signoff/pending`),
and make reports that exit and goes on.

Pass the tests (pytest on the measurement code, then `signoff run signoff/davquad.toml` whole):

    make test

Both install the Python packages they need first (`requirements.txt`; cocotb drives the logic
against the loop model). CI runs `.ci/run`, which calls `make test`, prints `signoff/pending`, the CPU
time of the whole run and the run times of the ten-cycle runs, and fails unless the verdict is
`SIGNOFF PASS` or `SIGNOFF OPEN`.

The clean-clone run named above took 1331 s on 8 cores and 103 core-minutes of CPU (user plus
system), under the 150 core-minutes that a 2-core machine can finish within CI's 120 minutes. The
ten-cycle runs took, in wall time with one ngspice thread each, 175 s (three open-loop runs side by
side) and 466 s (closed) at tt, 181 s and 420 s at ss_hot, and 212 s and 409 s at ff_cold, or 754,
726 and 843 s of CPU. A second clean-clone run, on b3429dc after changes to documents, the logic
harness's defaults and a blank line of the bias netlist, gave the same figures in every row in 1377 s
and 106 core-minutes.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, the coil model (`coil.spice`) and the top (`davquad.spice`) |
| `bench/` | block benches, the loop bench (`loop.py`), the model bench (`model.py`) and their measurement code |
| `rtl/` | the calibration and lock logic |
| `verif/` | the Icarus reset test, the cocotb bench of the logic around the model, and its harness |
| `model/` | the edge-by-edge loop model and its fitting code |
| `signoff/` | the configuration, the locked limits copies and the pending list |
| `tests/` | pytest tests of the measurement, fitting and model code, with `cases/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, plots and the script that prints the results table |
