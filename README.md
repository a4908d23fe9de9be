# davquad

davquad is a 4.8 GHz integer-N charge-pump PLL on SKY130 that delivers 2.4 GHz I and Q clocks to the
lanes of a wide memory PHY. An NMOS cross-coupled LC VCO runs at 4.8 GHz, and a coupling current-mode
injection-locked divide-by-2 (CCMILFD) divides it into quadrature and is also the first stage of the
feedback divider. CML and TSPC dividers bring the feedback to the 150 MHz reference, a tristate PFD
drives a cascoded pump into a passive third-order filter, CML drivers carry I and Q off the block
into 100 ohm, and two XOR phase detectors with a comparator watch the quadrature. The supply is
1.8 V within 5%, over -40 to 125 C. Every circuit is a hand-written SPICE subcircuit on the SKY130
PDK, simulated in ngspice 45.

```
 ref_in 150 MHz                                +--> out_driver I --> outi_p/n (100 ohm)
   |                                           |
 refbuf --> pfd --> cp --> lpf --> vco ==> ccmilfd ==I==> cml_div2 --> cml_div2 --> cml2cmos --> tspc_div2 x2 --+--> fb
              ^                     ^  ^      |  ^  ==Q==> dummy_load                                           |
              |                     |  |      |  |   +---> out_driver Q --> outq_p/n                             +--> tspc_div2 --> clk75
              +------ fb 150 MHz ---|--|------|--|-----------------------------------------------------------------+
                                    | band    | trim     I, Q --> xor_pd x2 --> quad_cmp --> quad_flag
                       loop_open, vpreset    inj_en
```

## Results

Every figure below is from the schematic (no block is drawn yet) unless it says model. The runs are
named by their bench in `signoff/davquad.toml` and were made with `signoff sim` or `signoff run`.

### Closed loop, ten reference cycles on transistors

The `loop` bench (`bench/loop.py`) holds the whole top netlist (`netlist/davquad.spice`) as
transistors, with every block and both drivers ungated into 100 ohm. Three open-loop runs of the same
deck at 1 ps steps find the vctrl at which the VCO runs at 4.80 GHz, the closed run starts from it
with the reference 250 ps ahead of the feedback, and the loop closes 1 ns before that reference edge.
VCO cycles are counted between the feedback edges paired with the first and the eleventh reference
edges after closing, and the phase error is the feedback edge time less the reference edge time at the
PFD inputs.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| VCO cycles in ten reference periods | 320 | no lock | 320 | 320 |
| Phase error after ten periods over the starting error | 0.342 (250.0 ps to 85.5 ps) | no lock | 0.412 (249.9 ps to 103.1 ps) | at most 0.8 |
| Supply power, drivers ungated, monitor on | 34.6 mW | | 40.4 mW | at most 40 mW (tt) |
| Band and trim codes, preset vctrl for 4.80 GHz | 8, 4, 0.898 V | 7, 7 | 10, 0, 0.840 V | vctrl 0.4 to 1.3 V |
| Wall time of the open-loop runs (three in parallel) and of the closed run, one ngspice thread each | 304 s and 1055 s | | 305 s and 1040 s | |

At ss_hot the feedback stops after one edge in the open-loop runs, so no closed run is made. The
cause is not isolated. The CCMILFD is the first suspect, because in its designer's own ss deck
(outside signoff) it barely oscillated with injection off. The lock rows that cover every corner stand on `signoff/pending`
for ss_hot. The figures are from the loop bench in `signoff run` by `.ci/run` on a clean clone, whose
whole run took 1366 s on 8 cores.
`doc/lock_transient.png` shows the tt run. The plots in `doc/` are made by `make plots`
(`doc/plots.py`) from the last `signoff run` and the last `signoff sim` of vco_quick.

### Blocks at tt

From the block testbenches under `bench/`, schematic, tt only (`signoff sim signoff/davquad.toml
NAME --corner tt`, with NAME as in the last column).

| Block | Figure | Value | Bench |
|---|---|---|---|
| vco | frequency at band 8, vctrl 0.85 V | 4.796 GHz | vco_quick |
| vco | gain at the lock point | 593 MHz/V | vco_quick |
| vco | differential peak swing | 1.28 V | vco_quick |
| vco | band 15 at 0.4 V to band 0 at 1.3 V | 4.33 to 5.46 GHz | vco_quick |
| vco | current | 2.89 mA | vco_quick |
| ccmilfd | free-running frequency, trim 0 to 7 | 2.282 to 2.510 GHz (code 4: 2.403 GHz) | ilfd_quick |
| ccmilfd | locked input range at 0.5 V a side, 50 MHz steps | 4.80 to 4.85 GHz | ilfd_quick |
| ccmilfd | quadrature error, locked at 4.8 GHz | 0.003 degrees | ilfd_quick |
| ccmilfd | differential peak swing, current | 0.71 V, 2.37 mA | ilfd_quick |
| cp | up and down current at vcp 0.85 V | 307 and 303 uA | pump_quick |
| cp | up to down mismatch over 0.4 to 1.3 V | 3.6% | pump_quick |
| pfd | reset pulse | 241 ps | pump_quick |
| dividers | division from the CCMILFD output to fb | 16 | dividers_quick |
| dividers | delay from the 2.4 GHz input to fb | 0.60 ns | dividers_quick |
| out_driver | far-end swing into 100 ohm | 348 mV peak-to-peak | driver_quick |
| out_driver | shortest pulse while out_en toggles at seven phases | 49.9% of a period | driver_quick |
| out_driver | current | 5.09 mA | driver_quick |
| xor_pd, quad_cmp | flag at 0, +5, -5, +7, -7 degrees | 0, 0, 0, 1, 1 | monitor_quick |

No figure here comes from the model, which is not written yet, and none from an extracted layout.

Rows of the specification that are not met yet are listed, each with its reason, in
`signoff/pending`, which CI prints. The design review and its coverage are in
`doc/design_review.rst`, and the failures met on the way in `doc/design_notes.rst`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Python 3 and `signoff`, the sign-off command, which judges the benches against the specification's
limits in `signoff/davquad.limits.toml`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

Run the main job, ten reference cycles of the whole transistor loop at the typical corner (about 30
minutes):

    make loop

It prints the loop's figures and the rows that they feed. `signoff sim` exits non-zero while the
settling and model rows of the same bench are unmeasured (they stand on `signoff/pending`), and make
reports that exit and goes on.

Pass the tests (pytest on the measurement code, then `signoff run signoff/davquad.toml` whole):

    make test

Both install the Python packages they need first. CI runs `.ci/run`, which calls `make test`, prints
`signoff/pending` and the CPU time of the loop runs, and fails unless the verdict is `SIGNOFF PASS` or
`SIGNOFF OPEN`.

## Layout of the tree

| Folder | Contents |
|---|---|
| `netlist/` | one subcircuit a block, the coil model (`coil.spice`) and the top (`davquad.spice`) |
| `bench/` | block testbenches, the loop bench (`loop.py`), its measurement code and the behavioural oscillator chain |
| `signoff/` | the configuration, the locked limits copy and the pending list |
| `tests/` | pytest tests of the measurement code |
| `doc/` | datasheet, design review, design notes |
