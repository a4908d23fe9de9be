Design notes
============

Each entry is a failure met while bringing up a block or the loop, its cause and the fix that went in.
Figures are from the schematic at tt (1.8 V, 27 C) unless a corner is named.

Loop bring-up
-------------

Behavioural phase node had no DC path
   The behavioural oscillator integrates its frequency into a phase node, a current into a
   capacitor. The operating point found the matrix singular and gmin and source stepping failed.
   The loop bench now holds that node at zero with ``.ic`` for the operating point.

Feedback edge missing in a short open-loop run
   The first open-loop run stopped 6 ns after warm-up, which can hold no 150 MHz feedback edge.
   The open-loop run now lasts one reference period past warm-up plus 1 ns.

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
