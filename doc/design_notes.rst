Design notes
============

Each entry is a failure met while bringing up a block or the loop, its cause and the fix that went in.
Figures are from the schematic at tt (1.8 V, 27 C) unless a corner is named. Block figures at ss
(1.71 V, 125 C) and ff (1.89 V, -40 C) come from the block designers' own decks, run outside signoff
and before the resistor change described under Simulation time. Loop figures at a corner come from
the loop bench.

Loop bring-up
-------------

The loop was first closed with the transistor PFD, pump and filter behind a behavioural oscillator
chain (``bench/behavioural``, bench ``loop_behavioural``), which corrected 250 ps to 73 ps in ten
periods at tt. The transistor VCO, CCMILFD, dividers, drivers and monitor then went in together, not
one block at a time. The whole transistor loop locked at tt on its first run, with the preset
found by extrapolation beyond the three open-loop points (see below).

Behavioural phase node had no DC path
   The behavioural oscillator integrates its frequency into a phase node, a current into a
   capacitor. The operating point found the matrix singular and gmin and source stepping failed.
   The loop bench now holds that node at zero with ``.ic`` for the operating point.

Feedback edge missing in a short open-loop run
   The first open-loop run stopped 6 ns after warm-up, which can hold no 150 MHz feedback edge.
   The open-loop run now lasts one reference period past warm-up plus 1 ns.

VCO slower in the loop than in its bench
   At band 8 and vctrl 0.852 V the VCO runs at 4.773 GHz in the whole loop, against 4.799 GHz in its
   own bench, because the top adds tank wire and the CCMILFD's real injection load. The first preset
   guess of 0.852 V left 4.80 GHz outside the three open-loop points, and the tt guess is now 0.90 V
   (the run then found 0.898 V).

Divider chain stops at ss_hot
   In the whole loop at ss_hot (band 7, trim 7), the feedback showed one edge and then stopped in
   every open-loop run, while the VCO ran at 4.75 GHz with a 1.2 V differential peak. The cause is not
   isolated yet. The CCMILFD, which barely oscillates at ss when it runs free, is the first suspect.
   The lock rows stand on the pending list for the corners.

Dividers
--------

Clock gates biased too high
   The first bias chain stacked a diode above an nfet_01v8 reference (l = 0.5), whose gate sat at
   0.93 V. The clock-gate bias came out near 1.85 V and the divider did not toggle. The reference and
   tails are now lvt devices, and a poly resistor above the reference sets the bias near 1.13 V.

Second divider lost its state at 125 C
   With 3 um data and latch pairs and 4 um clock pairs, the 1.2 GHz stage settled to its balanced
   point at 125 C (tt and ss models), because its input is slower and smaller and the pairs no longer
   switched fully. The data and latch pairs are now 5 um, the clock pairs 6 um and the coupling MIM
   10 um by 10 um.

Poly sheet resistance
   res_high_po is about 320 ohm per square plus a head of 0.3 to 0.7 kohm, not 2 kohm per square
   (0.35 um by 5 um measured 5.9 kohm). The 2 kohm per square figure belongs to res_xhigh_po. Sizes
   are set from simulated values.

Feedback period drift after start-up
   With 50 kohm bias resistors the input coupling settled with a time constant near 10 ns, and the
   feedback period drifted through the first reference periods. The resistors are now 22 kohm. The
   period still settles over about 20 ns (6.671, 6.670, then 6.666 ns), so the loop bench warms up
   before it closes the loop.

VCO
---

One wide varactor had a Q near 4
   The kit's MOS models put a fixed body resistance in every instance (rbodymod = 1), which does not
   shrink as the device widens. One w = 100 um varactor cut the swing at vctrl 0.4 V from about 1.3 V
   to 0.87 V. The varactors are now separate instances of w = 17.5 um (Q near 35 each). The same holds
   for any wide MOS capacitor.

Tuning curve flattened at high vctrl
   With source, drain and well tied together, the large gate swing pushed the varactor into
   inversion near the top of the window. Source and drain now sit at vss, so no channel forms and the
   capacitance keeps falling as vctrl rises.

Short varactors barely tune
   pfet_01v8 at l = 0.15 moves only from 6 to 9 fF. The varactors use l = 0.5.

VCO load on vctrl
   The varactor wells hang on vctrl and put 0.37 to 0.83 pF on it across the window (0.61 pF at
   0.85 V), where the filter planned 0.3 pF for C3 with the VCO input included. The third pole moves
   from about 265 MHz to about 110 MHz, some 35 times the loop bandwidth, which costs under 2 degrees
   of phase margin. The filter keeps its own 0.2 pF.

CCMILFD
-------

Coil too small
   With a 10 nH coil the cores barely oscillated, because the differential swing is only about
   (2/pi) I Rp. The tanks now use 15 nH and w = 8 um pairs.

Too much injection current
   A strong injection bias (reference w = 1, 200 fF coupling) drew 6 to 7 mA, the swing reached 1.5
   to 2 V and the divider stopped locking cleanly at 4.8 GHz. A weaker bias (reference w = 6, 100 fF
   coupling) gives about 0.85 mA DC and 1.4 mA at 4.8 GHz per tail.

Locking range sits above the free-running frequency
   With ideal current injection at an injection ratio of 1.6 the range was 4.50 to 4.92 GHz, but
   with transistors it moved about 3% up. A switched MIM of 40 fF a side now lowers each tank by about
   2.6% while injection is on, so the range is centred on the frequency that the trim search sets
   with injection off. The range at tt is still short (see the ccmilfd_tb figures), and the ss and
   ff corners are not covered by the trim yet.

Corner spread of the free-running frequency (open)
   At code 4 the CCMILFD runs free at 2.25 GHz at ss_hot and 2.61 GHz at ff_cold, against 2.40 GHz at
   tt, and at ss it barely oscillates with injection off. Two causes were found in block runs at the
   three corners. The diode that gives each source node its DC path carries 0.55 mA in all at ss,
   1.1 mA at tt and 2.6 mA at ff. The fixed MIM is about 80% of the tank capacitance, so the kit's
   capacitor corners (about 11.5%) move the frequency by about 5%. A variant with the DC path mirrored
   from ib, MOS gate capacitors in place of the fixed MIM and weaker coupling pairs cut the ss-to-ff
   spread at one code from about 16% to about 3% and locked at ss and ff. At tt it settled more slowly
   and, when started from its operating point, fell into the reverse rotation (about 2.18 GHz, I and
   Q swapped), so it was not taken. With equal core and coupling pairs the reverse mode did not
   appear, but the ss swing fell to about 0.3 V. The block stays as it is and the corners stay open.

Pump, filter and bias
---------------------

pfet_01v8 threshold
   pfet_01v8 has a threshold near 1.0 V, which leaves no headroom for cascoded PMOS mirrors at
   1.71 V. The analog PMOS devices of bias and cp are pfet_01v8_lvt.

Reset pulse too long
   The first PFD reset path used l = 0.5 delay stages and gave a 666 ps pulse. Two fast inverters give
   240 ps at tt and 183 ps at ff.

Slow PFD edges
   The first drivers gave about 200 ps edges into the large PMOS switch gates, so the pulses were
   triangular and the down path delivered 50 of 69 fC, a net 26 fC a period with aligned edges.
   Tapered drivers and equal dummy loads on all four lines brought the net charge to -2.9 fC.

loop_open offset
   A static series device on the vcp side only made the cascode node sit at different voltages in
   the vcp and dump states. Matching static devices were added on the dump side.

Bias line settling
   A stepped-vcp transient showed the mirror gate line (about 2 pF) settling in about 15 ns. The cp
   has 0.8 pF of MIM decoupling on its bias lines.

Drivers and monitor
-------------------

Runt pulses from the first retiming path
   The clock was taken from the input stage output, and the flip-flop fired on the edge into the
   parked leg. Turning a 0.3 V CML clock into CMOS took 100 to 130 ps, the flip-flop 40 to 90 ps and
   the switch drivers 60 to 120 ps, longer than a half-period, and pulses of 12% were seen. The clock
   is now taken from in_n, the opposite edge, through four inverters, so the switches move early in
   the following half-period.

XOR tail crushed
   The first gate bias (0.8 and 1.3 V) with 4 um lvt devices left the tail at 0.05 V. The lower pair
   is now 8 um and the upper quad 4 um, biased at 1.05 and 1.5 V.

Monitor missed 7 degrees at ss
   A threshold from a pair-width ratio, and then one that tracked the detector's I R, both fell
   behind the detector slope at ss. The threshold is now 0.11 of each summing node's drop from vdd.

Simulation time
---------------

Expression resistors dominated the loop's CPU time
   res_xhigh_po has a voltage-dependent body written as an expression, which ngspice evaluates at
   every iteration. With 50 of them the whole loop took about 25 s of CPU for each ns at 1 ps steps,
   and a 1 ns run fell from 47 s to 29 s when they were res_high_po. Bias and coupling resistors are
   now res_high_po of the same value. In the output driver this moved the retiming clock and gave a
   36% pulse at tt, so its two clock-recovery bias resistors stay res_xhigh_po (49.9% again).
