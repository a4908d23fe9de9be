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

RESULTS_TABLE

Rows of the specification that are not met yet are listed, each with its reason, in
`signoff/pending`, which CI prints. The design review and its coverage are in
`doc/design_review.rst`, and the failures met on the way in `doc/design_notes.rst`.

## Set-up and use

The project needs the tools of this machine image: ngspice 45, the SKY130 PDK under `$PDK_ROOT`,
Python 3 and `signoff`, the sign-off command, which judges the benches against the specification's
limits in `signoff/davquad.limits.toml`. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`.

Run the main job, ten reference cycles of the whole transistor loop at the typical corner:

    make loop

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
