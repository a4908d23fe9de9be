CCMILFD input sensitivity
=========================

The input sensitivity of the CCMILFD is the smallest VCO-side drive that locks it, as a function of
input frequency. It is measured on transistors with the extracted core at tt, at the trim code that
the trim search picks, and is set against the locking-range equation of Design of 24-GHz 0.8-V
1.51-mW Coupling Current-Mode Injection-Locked Frequency Divider With Wide Locking Range (Section
II-A, equations (7) and (8), and Appendix B) at the tank Q and injection ratio measured in the same
bench.

The figures below come from one run of ``make ilfd_sensitivity``, which runs
``signoff sim sweep/sensitivity.toml sensitivity --corner tt --out build/sensitivity`` and then
``doc/ilfd_sensitivity_plot.py``, on the work tree at a2ab6b5 with the output driver's larger tail that
c8ec33a committed. The cells, the core's script and the benches that it holds have not changed since, so
the run stands for the sign-off commit 6189262 too. The bench used 2389 CPU seconds and 21 minutes of
wall time with two simulations at once.

.. image:: ilfd_sensitivity.png

Measurement
-----------

The bench reuses the deck of the ``ilfd`` bench: the core inside its level above, both coils, the trim
bank, every load of I and Q, and a differential drive from two sine sources through 150 ohm each into
the core's injection input (tank_p, tank_n). Only the source amplitude changes. The trim code is
picked from the free-running sweep as in the ``ilfd`` bench (code 4).

At each input frequency the largest drive (0.8 V a side) is probed first. A frequency that does not
lock there is reported as beyond the range. Otherwise six geometric bisection steps between 5 mV and
0.8 V a side give the smallest locking drive within one step of 8.3%. Each probe is a 20 ns transient
with the ``ilfd`` bench's kick, and the ``ilfd`` bench's lock decision is taken over its last 8 ns.
The probes are longer than the ``ilfd`` bench's 14 ns because a drive near the smallest that locks pulls
in slowly.

The drive is given as the differential peak at the injection input at the input frequency, because the
VCO drives that node directly with its tank swing. The available power of the two 150 ohm sources,
``(2 A)^2 / (8 x 300 ohm)`` for a source amplitude A on each side, is listed as well. It corresponds to the
input power of the paper's sensitivity curves.

Tank Q
   Each tank's impedance is taken by an AC analysis from 1.8 to 3.0 GHz in 1 MHz steps, with a test
   current across the tank, every load attached and biased, and the core's bias input held at zero so
   that its tails and pairs carry no current. Q is the resonance over the -3 dB width. Both tanks give
   6.93 at 2.173 GHz. The coil alone has a Q of 10, and the loads' inputs and the trim switches add the
   rest of the loss.

Injection ratio
   The equation's ratio is eta = I_INJ / I_DC. In its model each mixer (core pair or coupling pair)
   carries I_DC and receives half of the injection current, so I_DC is half the tail current of the
   source node and I_INJ is the whole injection into it. I_INJ is taken as the 4.8 GHz drain current of
   the injection device, averaged over the two sides. A running core puts its own second harmonic
   (35 uA with no drive) onto that current, which near the free-running frequency is as large as the
   injection that locks. The ratio is therefore calibrated against drive at 4.80 GHz in eight 10 ns
   runs in which 50 ohm across each tank stops the oscillation. The smallest locking drive at each
   frequency is converted through this calibration, log-log between its points.

Tank resonance
   At no injection, equation (7) puts the oscillation at omega_o (1 + 1 / 2Q), where the coupling pair's
   45 degrees are met by the tank. The resonance f_o = omega_o / 2 pi is placed at that distance below
   the measured free-running frequency, at 2.2452 GHz. Note that (8) counts from this resonance and not
   from the free-running frequency, so it is not a half-width of the range.

The lock edges of (7) are its extremes over phi, which lie at cos 2 phi = -eta / 6 (phi close to 3 pi / 4
for the upper edge, as in (8), and close to pi / 4 for the lower). Each output edge is doubled to give
the input frequency. Inverted, the injection ratio that just reaches an input frequency is
``eta = 6 x / sqrt(4 + x^2)``, with ``x = abs(r - 1) / (r + 1)`` and
``r = 2 Q (f_in / 2 - f_o) / f_o``. Below r = -1 no ratio reaches, and from eta = 6 / sqrt(5) = 2.68 on
the upper edge has no bound.

Results
-------

.. list-table:: Operating point
   :header-rows: 1

   * - Figure
     - Value
   * - trim code
     - 4
   * - free-running frequency
     - 2.4071 GHz (4.8142 GHz at the input)
   * - free-running swing, differential peak
     - 0.48 V
   * - tank Q (I and Q tanks)
     - 6.935, 6.932
   * - idle tank resonance, core tails off
     - 2.1733 GHz
   * - resonance of the equation, omega_o / 2 pi
     - 2.2452 GHz
   * - tail current of each source node
     - 780.6 uA (I_DC = 390 uA)
   * - injection share entering the source node, rest into the 750 ohm load
     - 0.83 at small drive, 0.81 at 0.5 V a side
   * - supply current, locked at 4.80 GHz, 0.5 V a side
     - 3.385 mA

.. list-table:: Injection ratio against drive at 4.80 GHz, oscillation stopped
   :header-rows: 1

   * - Source amplitude a side (V)
     - Differential peak at the input (V)
     - I_INJ (uA)
     - eta
   * - 0.005
     - 0.0098
     - 20.6
     - 0.053
   * - 0.01
     - 0.0197
     - 41.2
     - 0.107
   * - 0.02
     - 0.0394
     - 82.4
     - 0.213
   * - 0.05
     - 0.0984
     - 205
     - 0.531
   * - 0.1
     - 0.197
     - 405
     - 1.05
   * - 0.2
     - 0.394
     - 760
     - 1.96
   * - 0.5
     - 0.987
     - 1202
     - 3.08
   * - 0.8
     - 1.582
     - 1324
     - 3.36

The ratio is 5.4 per volt of differential drive up to about 0.2 V and saturates as the injection pair
switches fully. These runs carry a tail current of 772.5 uA. At the VCO's smallest swing (0.5 V a side) it is 3.08, and 3.05 in the locked run at
4.80 GHz.

.. list-table:: Smallest locking drive against input frequency
   :header-rows: 1

   * - Input (GHz)
     - Drive, differential peak (V)
     - Available power (dBm)
     - eta, bench
     - eta, equation (7)
     - Bench over equation
   * - 4.30
     - 0.839
     - -5.2
     - 2.84
     - 5.33
     - second locking region
   * - 4.50
     - no lock up to 1.58
     -
     -
     - 2.56
     -
   * - 4.60
     - 0.607
     - -8.0
     - 2.43
     - 1.44
     - 1.69
   * - 4.65
     - 0.376
     - -12.1
     - 1.88
     - 1.00
     - 1.87
   * - 4.70
     - 0.233
     - -16.3
     - 1.22
     - 0.64
     - 1.91
   * - 4.75
     - 0.123
     - -21.8
     - 0.66
     - 0.33
     - 2.00
   * - 4.80
     - 0.0208
     - -36.9
     - 0.113
     - 0.067
     - 1.68
   * - 4.85
     - 0.0626
     - -28.0
     - 0.338
     - 0.157
     - 2.15
   * - 4.90
     - 0.147
     - -20.4
     - 0.787
     - 0.350
     - 2.25
   * - 4.95
     - 0.236
     - -16.3
     - 1.23
     - 0.518
     - 2.38
   * - 5.00
     - 0.350
     - -12.8
     - 1.76
     - 0.665
     - 2.65
   * - 5.10
     - no lock up to 1.58
     -
     -
     - 0.908
     -
   * - 5.30
     - no lock up to 1.58
     -
     -
     - 1.26
     -

Comparison with the equation
----------------------------

From 4.60 to 5.00 GHz the bench needs 1.7 to 2.7 times the injection ratio that equation (7) gives,
about 2 near the free-running frequency and more toward the upper side. The curves have the same
shape near the centre and are lopsided the same way. At equal offsets from the free-running frequency
the upper side needs less injection, by 3 to 18% in the bench and by 13 to 44% in the equation, so the
equation is the more lopsided of the two.

The equation holds only while the injection is smaller than the tail current (eta below 2), so the
range at the VCO's smallest swing (eta 3.08) lies outside it. There the equation's lower edge is at
4.46 GHz and its upper edge has no bound, while the bench locks at 4.60 and 5.00 GHz and not at 4.50
or 5.10 GHz, even at 1.58 V.

The likely reasons for the gap are these:

- The equation treats the outputs as square waves that switch the pairs abruptly. The free-running
  swing is 0.48 V differential peak, which switches the pairs only partly, so the mixers convert less
  of the injection into tank current than (A.5) and (A.6) assume.
- I_INJ is the injection device's current. Only 81 to 83% of it enters the source node, and of that a
  part goes into the node's own capacitance and the tail's drain before it reaches the pairs. On the
  current that enters the node, the ratio of bench to equation is 1.4 to 2.2.
- Above eta = 2 the pairs' current would have to reverse for part of each cycle, so the source node
  clips. The outer points (4.60 and 5.00 GHz) sit close to that limit.
- The coupling pair is taken to add exactly 45 degrees. If the running core's phase differs, the
  equation's curve moves as a whole. The idle tank resonates 3.2% below the resonance that the
  free-running frequency implies, but with the tails off its fixed MOS capacitors see about 1.8 V
  instead of about 1.0 V and its pairs are off, so that figure is not the running tank's. With the idle
  resonance in its place, the equation's curve would move 144 MHz down, away from the measured minimum.
- The measured drive is one bisection step (8.3%) above the true smallest drive at most, and a drive
  near the smallest that locks may still be pulling in at the end of the probe.

4.30 GHz locks at 0.84 V, although 4.50 GHz does not lock up to 1.58 V. This is a second locking
region near twice the idle tank resonance (4.35 GHz), where an injection larger than the tail current
probably switches the pairs directly. The equation does not describe it.
