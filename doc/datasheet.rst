davquad datasheet
=================

davquad synthesizes 4.8 GHz from a 150 MHz reference with an LC VCO and a charge-pump loop of 3 MHz
bandwidth, and divides the VCO into 2.4 GHz I and Q clocks with a coupling current-mode
injection-locked divider (CCMILFD). The CCMILFD is also the first stage of the feedback divider
(N = 32 = 2 x 2 x 2 x 4). Two CML drivers carry I and Q into 100 ohm, and two XOR phase detectors with
a comparator flag a quadrature error beyond 6 degrees.

Pins
----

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
     - CCMILFD tank trim, a set bit removes capacitance (code 7 is the fastest)
   * - inj_en
     - in
     - high injects the VCO into the CCMILFD, low lets it run free for the trim search
   * - loop_open
     - in
     - high parks the pump and ties the filter to vpreset
   * - vpreset
     - in
     - preset voltage for vctrl while the loop is open
   * - out_en_i, out_en_q
     - in
     - driver enables, retimed inside each driver on the clock it carries
   * - outi_p, outi_n, outq_p, outq_n
     - out
     - 2.4 GHz I and Q, CML into a far-end 100 ohm
   * - fb
     - out
     - 150 MHz feedback, also the logic's count input
   * - clk75
     - out
     - 75 MHz logic clock from the feedback chain
   * - quad_flag
     - out
     - high while the quadrature error exceeds 6 degrees
   * - vdd, vss
     - supply
     - 1.8 V within 5%

The logic that drives band, trim, inj_en, loop_open and the enables is not built yet. The benches
hold those pins at preset levels.

Blocks
------

Currents are from the schematic at tt (1.8 V, 27 C) in the block testbenches under ``bench/``, run
with ``signoff sim signoff/davquad.toml NAME --corner tt``, against the budget of the plan. The whole
loop draws 34.6 mW in the ``loop`` bench of ``signoff run`` at tt, against 40 mW. No corner sweep of a block is part of
sign-off yet, and the performance figures of each block are in the README.

.. list-table::
   :header-rows: 1

   * - Block
     - Current (mA)
     - Budget (mA)
     - Bench
   * - vco
     - 2.89
     - 3.3
     - vco_quick
   * - ccmilfd with both trims
     - 2.37
     - 3.0
     - ilfd_quick
   * - cml_div2, each of two
     - 0.64, 0.65
     - 1.2, 0.8
     - dividers_quick
   * - dummy_load
     - 0.64
     - 0.6
     - dividers_quick
   * - cml2cmos
     - 0.17
     - 0.2
     - dividers_quick
   * - tspc_div2, three
     - 0.04
     - 0.2
     - dividers_quick
   * - out_driver, each of two
     - 5.09
     - 4.0
     - driver_quick
   * - xor_pd, each of two
     - 0.56
     - 0.6
     - monitor_quick
   * - quad_cmp
     - 0.07
     - 0.1
     - monitor_quick
   * - pfd and cp
     - 0.53
     - 0.55
     - pump_quick
   * - bias
     - 0.26
     - 0.2
     - bias_quick

Each driver draws 1.1 mA over its budget, mostly in the input stage and the retiming clock, which
the 5 mW margin of the plan absorbs.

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
     - 15 nH
     - 2.4 GHz
