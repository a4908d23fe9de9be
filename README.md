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
PDK, simulated in ngspice 45. The CCMILFD core and the VCO core are drawn by gdstk scripts
(`layout/`), pass Magic DRC and netgen LVS, and their extracted netlists, with parallel fingers merged,
replace their schematics in every bench that holds them. The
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

Every figure in the table comes from one run of `.ci/run` on a clean clone of commit de23fab (8 cores,
empty HOME), which ran `signoff run signoff/ccmilfd_core.toml` and `signoff run signoff/vco_core.toml`
(each drawn core alone), both with the verdict SIGNOFF PASS, and `signoff run signoff/davquad.toml`,
with the verdict SIGNOFF OPEN: the rows that fail, quadrature_error_trimmed and the four standby rows
(standby_current, standby_current_leakage, standby_logic_power and warm_relock), stand on
`signoff/pending`, because the quadrature trim and standby are not built yet. Every planted fault was
caught. The table was printed from the three runs' `spec/values.csv` by `python3 doc/results.py`.
Source says where a figure comes from: the schematic, the schematic with the extracted cores (every
bench that holds the CCMILFD or the VCO simulates its drawn core's extraction), an extracted core
alone, the settling run, the loop model fitted to block runs of the same corner, the logic's RTL, or
the RTL through the stock flow (routed layout). The jitter rows are estimates from `.noise` and the
impulse sensitivity functions, made by the model bench. Stretch rows are printed and gate nothing;
quadrature_error_stretch and jitter_stretch are met, and quadrature_error_trimmed_stretch is not
measured. Rows with `_slow_cold` run at ss, 1.71 V, -40 C with slow passives and are printed under
ss_hot, and rows with `_fast_hot` at ff, 1.71 V, 125 C with fast passives under ff_cold. Open items of
the design, which no row of the sign-off catches, stand on `signoff/pending` too.

| Row | Limit | Unit | tt | ss_hot | ff_cold | Bench | Source |
|---|---|---|---|---|---|---|---|
| vco_covers_4g80 | at least 0 | MHz | 175.2 | 151.7 | 139.4 | vco | schematic, extracted ccmilfd_core, vco_core |
| vco_band_4g68_4g92 | at least 120 | MHz | 175.2 | 151.7 | 139.4 | vco | schematic, extracted ccmilfd_core, vco_core |
| vco_bank_overlap | at least 30 | % | 618.6 | 560.3 | 584.8 | vco | schematic, extracted ccmilfd_core, vco_core |
| ilfd_lock_low | at most 4.7 | GHz | 4.589 | 4.639 | 4.551 | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_high | at least 4.9 | GHz | 5.031 | 4.963 | 5.09 | ilfd | schematic, extracted ccmilfd_core |
| quadrature_error | at least -3, at most 3 (3sigma of 30 samples) | deg | -1.323 to 1.354 | samples at tt | samples at tt | quad | schematic, extracted ccmilfd_core |
| quadrature_error_stretch (stretch) | at least -1.5, at most 1.5 (3sigma of 30 samples) | deg | -1.323 to 1.354 | samples at tt | samples at tt | quad | schematic, extracted ccmilfd_core |
| reference_spur | at most -42 | dBc | -81.71 | -74.15 | -81.92 | pump | schematic, extracted vco_core |
| jitter | at most 1.5 | ps | 0.3138 | 0.3999 | 0.252 | model | model, estimate from .noise and the ISF |
| jitter_stretch (stretch) | at most 1.2 | ps | 0.3138 | 0.3999 | 0.252 | model | model, estimate from .noise and the ISF |
| cold_start | at most 30 | us | 14.36 | 15.21 | 14.37 | model | model |
| loss_of_reference_flag | at most 16 | periods | 11.2 | 11.24 | 9.32 | model | model |
| gated_output_pulse | at least 45 | % | 49.67 | 49 | 49.62 | gate | schematic |
| power | at most 40 | mW | 38.16 | n/a | n/a | loop | schematic, extracted ccmilfd_core, vco_core |
| lock_count_typical | 320 | cycles | 320 | n/a | n/a | loop | schematic, extracted ccmilfd_core, vco_core |
| lock_correction_typical | at most 0.8 | ratio | 0.1039 | n/a | n/a | loop | schematic, extracted ccmilfd_core, vco_core |
| lock_count | 320 | cycles | 320 | 320 | 320 | loop | schematic, extracted ccmilfd_core, vco_core |
| lock_correction | at most 0.8 | ratio | 0.1039 | 0.0961 | 0.3228 | loop | schematic, extracted ccmilfd_core, vco_core |
| settled_lock | at most 50 | ps | 10.14 | 22.51 | 11.07 | loop | settling run |
| model_agreement | at most 20 | % | 14.23 | 13.39 | 1.86 | loop | model against settling run |
| logic_bench | at most 0 | failures | 0 | n/a | n/a | logic | RTL |
| logic_reset | at most 0 | outputs | 0 | n/a | n/a | logic | RTL |
| flow_routing | at most 0 | violations | 0 | n/a | n/a | flow | RTL through the flow |
| flow_setup_slack | at least 0 | ns | 0.166 | n/a | n/a | flow | RTL through the flow |
| flow_hold_slack | at least 0 | ns | 0.0542 | n/a | n/a | flow | RTL through the flow |
| ilfd_quadrature | at least 87, at most 93 | deg | 89.89 | 89.75 | 89.93 | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_low_slow_cold | at most 4.7 | GHz | n/a | 4.588 | n/a | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_high_slow_cold | at least 4.9 | GHz | n/a | 5.045 | n/a | ilfd | schematic, extracted ccmilfd_core |
| ilfd_quadrature_slow_cold | at least 87, at most 93 | deg | n/a | 89.83 | n/a | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_low_fast_hot | at most 4.7 | GHz | n/a | n/a | 4.611 | ilfd | schematic, extracted ccmilfd_core |
| ilfd_lock_high_fast_hot | at least 4.9 | GHz | n/a | n/a | 4.979 | ilfd | schematic, extracted ccmilfd_core |
| ilfd_quadrature_fast_hot | at least 87, at most 93 | deg | n/a | n/a | 89.92 | ilfd | schematic, extracted ccmilfd_core |
| quadrature_error_trimmed | at least -0.75, at most 0.75 (3sigma of 30 samples) | deg | not measured | not measured | not measured | quad | schematic, extracted ccmilfd_core |
| quadrature_error_trimmed_stretch (stretch) | at least -0.4, at most 0.4 (3sigma of 30 samples) | deg | not measured | not measured | not measured | quad | schematic, extracted ccmilfd_core |
| logic_power | at most 1.5 | mW | 1.078 | n/a | n/a | flow | RTL through the flow |
| gated_output_notch | at least 75 | mV | 123.2 | 103.7 | 122 | gate | schematic |
| gated_output_notch_slow_cold | at least 75 | mV | n/a | 128.2 | n/a | gate | schematic |
| gated_output_notch_fast_hot | at least 75 | mV | n/a | n/a | 111.3 | gate | schematic |
| standby_current | at most 100 | uA | not measured | n/a | n/a | standby | schematic |
| standby_current_leakage | at most 300 | uA | n/a | n/a | not measured | standby | schematic |
| standby_logic_power | at most 0.1 | mW | not measured | n/a | n/a | flow | RTL through the flow |
| warm_relock | at most 6 | us | not measured | not measured | not measured | model | model |
| model_phase_margin | at least 45 | deg | 61.01 | 55.64 | 62.17 | model | model |
| model_phase_margin_typical | at least 45 | deg | 61.01 | n/a | n/a | model | model |
| ilfd_swing | at least 0.5 | V | 0.7201 | 0.7084 | 0.6812 | ilfd | schematic, extracted ccmilfd_core |
| divider_points | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| divider_points_typical | at most 0 | points | 0 | n/a | n/a | dividers | schematic |
| divider_start | at most 0 | points | 0 | 0 | 0 | dividers | schematic |
| driver_swing | at least 300 | mV | 364.4 | 351.8 | 350.2 | gate | schematic |
| monitor_flag | at most 0 | decisions | 0 | 0 | 0 | monitor | schematic |
| monitor_rotation | at most 0 | samples | 0 | 0 | 0 | monitor | schematic |
| pump_closing | at least 1 | flag | 1 | 1 | 1 | pump | schematic, extracted vco_core |
| pump_closing_lag | at most 100 | ps | 9.537 | 1.987 | 6.805 | pump | schematic, extracted vco_core |
| pump_closing_lead | at least 1 | flag | 1 | 1 | 1 | pump | schematic, extracted vco_core |
| gated_output_pulse_typical | at least 45 | % | 49.67 | n/a | n/a | gate | schematic |
| driver_swing_fast_hot | at least 300 | mV | n/a | n/a | 311.9 | gate | schematic |
| gated_output_pulse_slow_cold | at least 45 | % | n/a | 49.61 | n/a | gate | schematic |
| ilfd_device_voltage | at most 1.95 | V | 1.812 | 1.72 | 1.908 | ilfd | schematic, extracted ccmilfd_core |
| vco_device_voltage | at most 1.95 | V | 1.854 | 1.8 | 1.928 | vco | schematic, extracted ccmilfd_core, vco_core |
| locked_swing | at least 0.5 | V | 0.7201 | 0.7084 | 0.6812 | core | extracted |
| core_band | at least 120 | MHz | 209.2 | 175.3 | 151.9 | core | extracted |

The ten-cycle runs (bench `loop`) hold the whole top netlist as transistors, with both extracted
cores, both drivers ungated into 100 ohm and the monitor on. Each starts from the band code that the
bench's own band search finds (8, 7 and 10 at tt, ss_hot and ff_cold) and the trim code of the bench's
own table (4, 4 and 3, where the ilfd bench now picks 4, 5 and 2; the CCMILFD locks at either), with
vctrl preset from two open-loop runs of the same deck (0.920, 0.886 and 0.905 V).
The reference starts ahead of the feedback by 249.9, 250.5 and 249.7 ps, and the error after ten
periods was 26.0, 24.1 and 80.6 ps. The settling runs (same bench) keep the transistor bias, reference
buffer, PFD, pump, filter and last TSPC stage, and replace the VCO, CCMILFD and feedback divider by a
behavioural chain fitted in the same bench from block runs at the corner, with the measured lags of the
varactor bias. They start 250 ps late and run 160 reference periods, and the largest error over the
last 20 periods is the settled_lock figure. The model, fitted from the same block runs, is run on the
same phase step, and model_agreement is the largest difference between the two, over the periods
until the settling run is within 10% of its start, as a share of the start error.
`doc/lock_transient.png` shows both runs at tt. The model's ten-cycle ratio (0.278, 0.255 and 0.362)
is more than twice the transistors' at tt and ss_hot, with the cause open (design notes, Ten-cycle run
against the model).

The power row holds the analog blocks as transistors: 38.16 mW at tt, with both drivers ungated (loop
bench). The flow puts the routed logic at 1.078 mW in lock at tt, with the locked state's switching
activity from the RTL bench and the idle parts clock-gated (flow bench, row logic_power), so the whole
IP draws about 39.2 mW at tt. Both figures come from the same CI run.

Block figures of the same CI run, from the schematic with the extracted cores except the model's and
the flow's:

| Block | Figure | tt | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|
| vco | band picked, vctrl at 4.80 GHz | 7, 0.800 V | 7, 0.878 V | 9, 0.820 V | vco |
| vco | gain at the lock point, static and 4 to 8 ns after a step | 555, 522 MHz/V | 511, 446 MHz/V | 479, 454 MHz/V | vco |
| vco | varactor wells on vctrl | 0.78 pF | 0.67 pF | 0.85 pF | vco |
| vco | tank swing at the lock point, and over the picked code's window | 1.28 V, 1.22 to 1.37 V | 1.14 V, 1.06 to 1.19 V | 1.34 V, 1.28 to 1.44 V | vco |
| vco | largest gate-source, gate-drain or drain-source voltage, all codes | 1.854 V | 1.800 V | 1.928 V | vco |
| vco | largest gate to bulk | 2.61 V | 2.47 V | 2.74 V | vco |
| vco | supply current at the lock point | 2.87 mA | 2.76 mA | 2.96 mA | vco |
| ccmilfd | trim code picked, residual | 4, +0.28% | 5, +0.16% | 2, +0.16% | ilfd |
| ccmilfd | largest trim step | 0.88% | 1.07% | 0.75% | ilfd |
| ccmilfd | centre of the locking range against free running | +0.24% | +0.05% | +0.47% | ilfd |
| ccmilfd | I ahead of Q at 4.80 GHz | 89.89 deg | 89.75 deg | 89.93 deg | ilfd |
| ccmilfd | largest gate-source, gate-drain or drain-source voltage | 1.81 V | 1.72 V | 1.91 V | ilfd |
| ccmilfd | largest gate to bulk | 2.15 V | 2.06 V | 2.23 V | ilfd |
| ccmilfd | supply current, locked at 4.80 GHz | 3.35 mA | 3.22 mA | 3.45 mA | ilfd |
| driver | shortest pulse, notch level, far-end swing | 49.7%, 123 mV, 364 mV | 49.0%, 104 mV, 352 mV | 49.6%, 122 mV, 350 mV | gate |
| driver | supply ungated and gated, one driver | 5.68, 5.90 mA | 5.49, 5.82 mA | 5.56, 5.77 mA | gate |
| dividers | delay from the 2.4 GHz input to fb | 0.83 ns | 1.06 ns | 0.66 ns | dividers |
| cp | up and down mismatch over 0.4 to 1.3 V | 3.2% | 3.0% | 2.9% | pump |
| cp | net charge over 300 uA times the error, 20 ps to 1 ns | 0.90 to 1.01 | 0.91 to 0.99 | 0.89 to 1.00 | pump |
| cp | vpreset, its Thevenin resistance | 0.847 V, 3.9 kohm | 0.805 V, 4.6 kohm | 0.889 V, 3.3 kohm | pump |
| loop | net charge at zero error, model bench's pump table | -1.2 fC | +1.1 fC | -0.3 fC | model |
| loop | bandwidth and phase margin at the fitted lock point | 2.68 MHz, 61.0 deg | 2.75 MHz, 55.6 deg | 2.22 MHz, 62.2 deg | model |
| loop | ten-cycle ratio of the model, against the transistors | 0.276, 0.104 | 0.256, 0.096 | 0.360, 0.323 | model, loop |
| logic | standard-cell area, power in lock at tt and with the tool's default activity (routed) | 30710 um2, 1.078 mW, 2.96 mW | n/a | n/a | flow |

The CCMILFD holds at every corner and at every crossing of the specification's ranges. The design aims
at 48 MHz (1%) of margin on each moved lock edge against 4.70 and 4.90 GHz; only the limits gate.
Margins of the moved edges, low and high, from the ilfd bench (schematic with the extracted core):

| Condition | Trim code | Moved edges | Margins | Run |
|---|---|---|---|---|
| tt | 4 | 4.589, 5.031 GHz | 111, 131 MHz | CI run of de23fab |
| ss_hot | 5 | 4.639, 4.963 GHz | 61, 63 MHz | CI run of de23fab |
| ff_cold | 2 | 4.551, 5.090 GHz | 149, 190 MHz | CI run of de23fab |
| ss, 1.71 V, -40 C, slow passives | 4 | 4.588, 5.045 GHz | 112, 145 MHz | CI run of de23fab |
| ff, 1.71 V, 125 C, fast passives | 2 | 4.611, 4.979 GHz | 89, 79 MHz | CI run of de23fab |
| ss, 1.71 V, 125 C, fast passives | 3 | 4.633, 4.964 GHz | 67, 64 MHz | make crossings on c3f357d |
| ff, 1.89 V, -40 C, slow passives | 4 | 4.556, 5.082 GHz | 144, 182 MHz | make crossings on c3f357d |

Integrated jitter, estimated by source at the 2.4 GHz output from 10 kHz to 40 MHz (model bench of the
same run, ps rms). The estimate leaves out the PFD's gates, the bias block and the supply, and its
CCMILFD deck lacks the drivers, XOR detectors and rot_det (jitter_sources on `signoff/pending`):

| Source | tt | ss_hot | ff_cold |
|---|---|---|---|
| total | 0.314 | 0.400 | 0.252 |
| pump | 0.183 | 0.241 | 0.135 |
| filter resistors | 0.153 | 0.171 | 0.120 |
| reference buffer | 0.009 | 0.010 | 0.009 |
| dividers | 0.181 | 0.246 | 0.151 |
| VCO | 0.089 | 0.106 | 0.085 |
| CCMILFD | 0.023 | 0.027 | 0.021 |

The drawn core's effect on the CCMILFD was compared against its schematic on 010512d (design notes,
Layout): about 12.4 fF of wiring on each of I and Q, about two trim codes. That comparison was not
repeated after the change of the tank capacitors' bias and the trim branches.

The crossings of the supply, temperature and process ranges that the sign-off corners leave out are
run by `make crossings` (doc/crossings.rst), here on c3f357d with seven ngspice processes at once, and
its gate runs again on c7c372e after the drivers' steering loads changed, which the other benches
hold only behind the drivers' input stage. Every run finished and every row was met at the four
crossings. The sweep was not run again with the drawn VCO core, so its vco and pump figures are of
the schematic VCO of c3f357d. Its gate bench was not run again after the drivers' enable path changed
on da540af, so the record's gate figures are of the earlier driver. The CCMILFD's input sensitivity (`make ilfd_sensitivity`, doc/ilfd_sensitivity.rst) was
measured on a2ab6b5, before the change of the CCMILFD's tank capacitors, and is not repeated here:
the divider then needed 1.7 to 2.7 times the injection ratio that the locking-range equation of its
paper gives between 4.60 and 5.00 GHz.

Block currents and the reference manual are in `doc/datasheet.rst`. `doc/lock_transient.png` (the tt
ten-cycle and settling runs), `doc/vco_tuning.png` (the vco bench at tt, every code at nine vctrl
points, with its gain) and `doc/phase_noise.png` (the model bench at ss_hot, the corner with the most
jitter) were drawn from the CI run's build folder by `make plots`, and `doc/layout.png` and
`doc/vco_layout.png` from the GDS by `layout/plot.py`.

### CI time

The clean-clone run of de23fab took 74.2 core-minutes of CPU (user plus system, `times` in `.ci/run`)
and 1796 s of wall time on 8 cores, with two sign-off jobs at once (`JOBS` in the Makefile). That is
inside the 150 core-minutes that a machine of 2 cores can finish within CI's 120 minutes, but over the
30 minutes of wall time aimed at on 8 cores (ci_time on `signoff/pending`). The run of 66dc993 had
taken 196.9 core-minutes and 4492 s, because Magic writes every gate finger of a drawn core as a
transistor of its own. Every configuration now simulates each core's extraction with its parallel
fingers as one instance each (m and mult of the kit's device, `layout/merge_fingers.py`, design notes,
Every finger of a drawn core a transistor), 28 instances for the VCO core's 120 fingers and 14 for the
CCMILFD core's 69. The benches printed this CPU time of their own (`doc/cpu.py`, in seconds):

| Bench | tt | ss_hot | ff_cold | Crossing rows |
|---|---|---|---|---|
| loop | 245 | 255 | 279 | |
| ilfd | 128 | 125 | 157 | 128 (ss, -40 C), 124 (ff, 125 C, 1.71 V) |
| gate | 120 | 111 | 115 | 113 (ss, -40 C), 117 (ff, 125 C, 1.71 V) |
| quad, 30 samples | 524 | | | |
| model | 119 | 128 | 123 | |
| flow | 424 | | | |
| vco | 121 | 50 | 56 | |
| pump | 56 | 58 | 60 | |
| dividers | 29 | 29 | 31 | |
| core (ccmilfd_core.toml) | 21 | 23 | 21 | |
| core (vco_core.toml) | 16 | 18 | 16 | |
| logic | 38 | | | |

They add up to 3977 s (66 core-minutes). The monitor and bias decks print no CPU time; the
rest (about 8 core-minutes) went to those decks, the four faults' reruns (154 s of wall time, the
model bench at tt among them), DRC, LVS, extraction of both cores, pytest and signoff itself. The run
of da540af, whose benches differ only in the gate bench's notch guard, took 78.4 core-minutes and
1892 s, and the run of 78092ce, with the drivers' earlier enable path, 106.8 core-minutes and 2466 s.
The flow bench, the same in all three, took 721 s, 450 s and 424 s, so the same work can differ by
more than a third from run to run on this machine.

## Set-up and use

The project needs the tools of this machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Magic and netgen (the drawn cores' DRC, LVS and extraction), Icarus Verilog, Yosys with its built-in
`read_slang`, OpenROAD with the stock flow scripts in `$FLOW_HOME` (the logic's flow), Python 3 and
`signoff`, the sign-off command, which judges the benches against the specification's limits in
`signoff/davquad.limits.toml`, `signoff/ccmilfd_core.limits.toml` and `signoff/vco_core.limits.toml`.
The last line of `signoff run`
is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands
on `signoff/pending`.

Run the main job, the loop bench at the typical corner (the ten-cycle transistor run, the settling
run and the model against it), after building the cores' GDS:

    make loop

While it runs it prints each stage of the bench as it starts and ends (presets, ten-cycle run,
settling fit, settling run, model) with the elapsed time and CPU, followed from `progress.log` in
the run folder, and at the end the loop's figures and the rows that they feed.

Pass the tests (pytest on the measurement, layout, flow and model code, then `signoff run` whole on
`signoff/ccmilfd_core.toml`, `signoff/vco_core.toml` and `signoff/davquad.toml`):

    make test

Both install the Python packages they need first (`requirements.txt`; gdstk draws the cores, cocotb
drives the logic against the loop model). CI runs `.ci/run`, which installs make, Icarus, Magic and
netgen where they are missing, calls `make test`, prints `signoff/pending`, the CPU time of the whole
run, each bench's CPU time at each condition (`doc/cpu.py`) and the run times of the ten-cycle runs,
and fails unless all three verdicts are `SIGNOFF PASS` or `SIGNOFF OPEN`.

Longer sweeps are make targets outside CI, and their results, failures included, are recorded in
`doc/`: `make crossings` runs every block's shortest bench at the crossings of the supply,
temperature and process ranges (`doc/crossings.rst`), and `make ilfd_sensitivity` measures the
CCMILFD's input sensitivity against its locking-range equation (`doc/ilfd_sensitivity.rst`). `make
plots` redraws the datasheet's plots from the last `signoff run` in `build/`.

Sign-off runs two jobs at once (`JOBS` in the Makefile), the loop and ilfd benches two simulations
each and the vco bench three; CI's time is under Results. `make crossings CROSSING_PROCESSES=N` sets the sweep's number of
ngspice processes (two by default).

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, the coil model (`coil.spice`) and the top (`davquad.spice`); the CCMILFD is the drawn `ccmilfd_core` inside `ccmilfd.spice`, and the VCO the drawn `vco_core` inside `vco.spice` |
| `layout/` | the gdstk scripts of the CCMILFD and VCO cores and the script that draws their pictures |
| `bench/` | block benches, the loop bench (`loop.py`), the model bench (`model.py`) and their measurement code |
| `rtl/` | the calibration and lock logic, with its clock gates |
| `verif/` | the Icarus reset test, the cocotb bench of the logic around the model, and its harness |
| `model/` | the edge-by-edge loop model, its fitting code and the phase-noise arithmetic of the jitter estimate |
| `flow/` | the stock OpenROAD flow's configuration, constraints and script for the logic |
| `sweep/` | the crossings sweep and the configurations of the two sweeps, which add their corners or bench to the project's configurations |
| `signoff/` | the three configurations (the whole design, and each drawn core alone), the locked limits copies and the pending list; the drawn pump's and driver's limits files have no configuration yet (driver_layout and pump_layout on the pending list) |
| `tests/` | pytest tests of the measurement, layout, fitting and model code, with `cases/` and the planted faults in `faults/` |
| `doc/` | datasheet, design review, design notes, the records of the two sweeps, plots and their scripts, the script that prints the results table and the one that prints each bench's CPU time |
