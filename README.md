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

RESULTS_INTRO

RESULTS_TABLE

RESULTS_NOTES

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

CI_TIMES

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
