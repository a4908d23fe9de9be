davquad datasheet
=================

davquad synthesizes 4.8 GHz from a 150 MHz reference with an LC VCO and a charge-pump loop of 3 MHz
bandwidth, and divides the VCO into 2.4 GHz I and Q clocks with a coupling current-mode
injection-locked divider (CCMILFD). The CCMILFD is also the first stage of the feedback divider
(N = 32 = 2 x 2 x 2 x 4). Two CML drivers carry I and Q into 100 ohm. Two XOR phase detectors with a
comparator flag a quadrature error beyond 6 degrees, and rot_det tells which of I and Q leads. The
calibration logic (``rtl/``) sets the VCO band and the CCMILFD trim, closes the loop and watches lock,
the reference and the monitors.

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
     - CCMILFD tank trim, a set bit removes capacitance (code 7 is the fastest)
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
     - driver enables, retimed inside each driver on the clock it carries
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

Start-up
--------

After reset release the logic runs these steps on clk75. The analog benches hold the logic's outputs
at the levels named, and the logic bench runs the sequence against the loop model.

1. Wait until the reference has toggled for 64 periods.
2. Trim search with vco_en low: three binary decisions and a bracket comparison on 100-period counts
   of the free-running CCMILFD against TRIM_TARGET, in units of one 600 MHz period.
3. Band search with the loop open: a 4-bit binary search on 128-period counts, each compared with
   the target and with the stored free-running count, then a recount of the chosen band and both
   neighbours, then a one-code upward step that the count must follow.
4. Close the loop and wait for two consecutive windows within one count of the target; on failure
   the neighbouring bands are tried, then cal_fail is raised.
5. Locked: the drivers are enabled and the monitors armed.

A reference lost during steps 1 to 3 restarts calibration once it returns. A reference lost after
closing opens the loop, gates the drivers and keeps the VCO running until it returns, when step 4 is
repeated. A slip counter accumulates the count error across windows while locked and flags beyond
two counts.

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

Blocks
------

Currents are from the schematic, with the CCMILFD core extracted, in the block benches named below as
they ran in the clean-clone ``signoff run signoff/davquad.toml`` of 010512d (README). The bias figure is from
``signoff sim signoff/davquad.toml bias_quick --corner tt``, because no row uses that bench and
``signoff run`` skips it. Each figure includes the block's own 20 uA bias input where the bench feeds
one.

.. list-table::
   :header-rows: 1

   * - Block
     - tt (mA)
     - ss_hot (mA)
     - ff_cold (mA)
     - Bench
   * - vco, at the lock point
     - 2.96
     - 2.97
     - 2.92
     - vco
   * - ccmilfd, locked, with both trims
     - 3.38
     - 3.27
     - 3.47
     - ilfd
   * - cml_div2, first and second
     - 0.22, 0.22
     - 0.24, 0.23
     - 0.21, 0.20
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
     - 4.65
     - 4.48
     - 4.60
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
     - 0.51
     - 0.49
     - 0.54
     - pump
   * - pfd
     - 0.19
     - 0.19
     - 0.19
     - pump
   * - bias
     - 0.28
     -
     -
     - bias_quick

The whole loop's supply power is measured in the ten-cycle run of the ``loop`` bench with both
drivers ungated into 100 ohm, the monitor on and the CCMILFD locked (README, results).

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
CCMILFD simulates that extraction. The level above (``netlist/ccmilfd.spice``), with the bias and
injection-load resistors, the gate-oxide tank capacitors and the bias capacitors, stays a schematic, as
do the coils and the trim banks.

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
010512d (README). The
differential coupling between I and Q is 0.03 fF. Magic adds about 0.06 fF between the plates of a
MIM for each via3 cut, so the extraction simulates the coupling capacitors about 4% above their drawn
value.

.. image:: layout.png
