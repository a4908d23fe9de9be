Design notes
============

Each entry is a failure met while bringing up a block or the loop, its cause and the fix that went in.
Figures are from the schematic at tt (1.8 V, 27 C) unless a corner is named. In the entries of the
first loop, block figures at ss (1.71 V, 125 C) and ff (1.89 V, -40 C) come from the block designers'
own decks, run outside signoff and before the resistor change described under Simulation time. In
the later entries, figures before a fix come from scratch decks or from earlier versions of the
block benches, and figures after it from the block benches through ``signoff sim``. Loop figures at
a corner come from the loop bench. The figures that the design is signed against are in the README.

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
   every open-loop run, while the VCO ran at 4.75 GHz with a 1.2 V differential peak. Two causes were
   found. The CCMILFD had no defined current and ran unlocked with 0.33 V at ss_hot, and the first
   cml_div2 then ran at its own frequency from its balanced start. Both blocks were redesigned (see
   CCMILFD and Dividers below), and the loop locks at ss_hot.

First pulse after closing ran a whole period
   With the PFD's first arming latch, the ten-cycle run at tt (4 ps steps) went from +250 ps to
   -209 ps in ten periods, because the feedback edge 250 ps after the arming reference edge was
   ignored and the first UP pulse lasted a whole period. The PFD was mended (see Pump, filter and
   bias), and the pump bench now checks the first pulse at lags of 0 to 1000 ps.

Open-loop runs disagreed on the feedback phase at ss_hot
   Without a kick on the CCMILFD, the three open-loop runs at ss_hot put the first feedback edge at
   17.05, 15.33 and 15.29 ns. The CCMILFD grows from the VCO's injection at a rate that depends on
   vctrl, so the divider chain started on a different input cycle in each run. The loop bench now
   starts the I tank at its peak and Q at its crossing, the phases of the locked state, and the
   three runs then differ only by the 30 ps a period that their 30 mV steps of vctrl account for.

Ten-cycle step raised to 4 ps
   The same deck at tt, with the preset taken from open-loop runs at the same step, gave 320 VCO
   cycles and an error ratio of 0.3531 at 1 ps (2323 s of CPU) and 320 cycles and 0.3684 at 4 ps
   (697 s). The ratios differ by 0.015, within the 0.02 allowed, so the loop bench runs at 4 ps.

Dividers
--------

First divider free-ran on a small input
   The first cml_div2 (0.3 mA a latch, 1.2 kohm loads) started from its balanced operating point in a
   small ring near 3.8 GHz at ss_hot, and a 0.25 V input at 2.4 GHz did not pull it out. This is how
   the feedback stopped in the first loop at ss_hot. The earlier block deck kicked the divider outputs
   and drove 0.7 V, so it never saw this. The latches now run at 0.12 mA with 3.6 kohm loads and
   17 fF of MIM on each output, which puts the free-running output at 0.93, 1.21 and 1.59 GHz
   (ss_hot, tt, ff_cold). The dividers bench starts the chain without a kick at 0.25 V and divides 2.2
   to 2.6 GHz from 0.25 to 1.2 V at every corner.

Slow settling of the input coupling
   A kick on the first divider's outputs charged the second divider's coupling capacitors, and the
   offset took about 20 ns to decay through 22 kohm and 206 fF, while the front delay drifted by
   60 ps. The coupling is now 100 fF with 15 kohm, which settles in about 1.5 ns.

Feedback count across a frequency step
   Counting input edges between consecutive fb edges read 15 and then 17 across a step of input
   frequency, because the 1 ns chain delay spans a different number of input periods on each side of
   the step. The dividers bench traces each fb edge back through the stages to the input edge that
   caused it and counts between those.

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

VCO stopped by vco_en
   A low vco_en turns on an nfet that holds the tail-mirror gate below 30 mV against the 20 uA
   reference, so the tail turns off. The tank swing then falls to 0.07 to 1.7 mV, which is
   feed-through from the CCMILFD. When vco_en rises, the reference recharges the mirror gate (about
   1.4 pF), and the oscillator reaches 90% of its swing 41 to 47 ns later with no kick.

Tank kick through the coil
   The coil shorts the tank to vdd at the operating point. An initial condition of 0.3 V a side
   therefore forced several mA through the coil, and the first cycles rang at about 3.6 V differential
   peak. The vco bench kicks the tank by 0.15 V a side, and the swing is within 3% of its final value
   after about 2 ns.

VCO bench carries its real load
   The tank is loaded by the CCMILFD with its coils, the trims at code 4 and 15 fF of wire a side. At
   tt, band 8 at 0.85 V reads 4.770 GHz, against 4.796 GHz with the former injection stand-in. The
   band search therefore picks band 7 at tt.

Varactor bias recovers slowly
   The varactor gates were biased through 50 kohm with about 0.9 pF on each gate node. A change of
   vctrl pulls the gates along, and between 4 and 8 ns after a 60 mV step the VCO gain was 83 to 84% of
   the static gain at every corner. The gate resistors went to 10 kohm, which left that gain at 75% on
   the schematic core, because the slow part was the bias divider behind them. The divider now holds
   10 pF at each tap, and the model carries both lags (see VCO gain in the loop).

Tank swing across the whole bank
   Over all 16 codes and the whole window the tank swing ran from 0.90 V (code 15, 0.4 V, ss_hot) to
   1.64 V (code 0, 1.3 V, tt), against the plan's 1.0 to 1.5 V. The tank's parallel resistance grows
   with the square of the frequency, and the varactors lose Q at the bottom of the window. What the
   swing must not do is overstress a device, so the vco bench now reports the largest voltage across
   every device on or coupled to the tank at every code (row vco_device_voltage), and the bank and
   tail were changed until it held (next entry). The code that the band search picks stays within the
   plan's range.

Step size of the vco bench
   At 4 ps steps the trapezoidal rule reads every frequency 0.12% (about 6 MHz) low, the same for
   every code. The cover margin moves by up to 6 MHz, the lock point by about 11 mV, and overlap and
   gain by under 0.3%. Each point runs 4 ns, which keeps the bench near 100 CPU seconds a corner.

Voltages across the bank, the tail and the varactors
   An off bank switch had its drains pulled to vdd, so with the tank's swing on them they reached vdd
   plus the amplitude against a gate at 0 V (2.64 V at 1.89 V), and the tail's drain followed the
   higher gate less a threshold, near 2.0 V at ff_cold. The off drains are now held at bias_lo (0.49
   of vdd) by long nfets on the bit's off level, and the tail has a cascode at bias_hi that takes all
   but about 0.4 V of it. The vco bench then found the upper varactors' gates at 2.08 V against their
   source and drain at vss, at the largest swing at tt. Their source and drain are on vctrl now, where
   the gate's trough stays about 0.6 V short of inversion and the curves keep falling monotonically
   (schematic core). The bits' off levels carried 66 mV of ripple above vdd from the pull devices'
   channels, and each now holds 50 fF. The largest voltage is then an on switch's gate at vdd against
   its drain, which carries the bank's ripple of about 40 mV: 1.855, 1.801 and 1.928 V at tt, ss_hot
   and ff_cold in the CI run of 66dc993 (extracted core), 22 mV inside the limit at ff_cold. A larger
   switch would lower that ripple at the cost of more off capacitance, and was not tried.

Mirror ratio with wide tail fingers
   The drawn tail has fingers of 28 um where the schematic's had 2 um like the reference device, and
   the VCO drew 3.16 mA at tt against 2.66 mA, with the picked code's swing reaching 1.53 V at
   ff_cold (vco bench, extracted core). At its operating point the wide tail carries about 5% more
   current a um than one of 2 um fingers (the kit's narrow-width shift). The rest of the rise comes
   with the oscillation and was not separated. The reference device is 2.2 um wide now, and at
   ff_cold the VCO draws 2.96 mA with the picked code's swing at most 1.43 V.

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
   appear, but the ss swing fell to about 0.3 V. The entries below close this.

Corner spread from the MIM tank
   With mirrored tails and a MIM fixed tank, one code still ran 2.108 GHz at ss_hot and 2.405 GHz at
   ff_cold, against 2.241 GHz at tt. The kit's MIM moves +13.6% at ss_hot and -12.7% at ff_cold for
   these sizes, while gate oxide moves -2.2% and +1.7%. The fixed capacitance is now nfet_01v8_lvt
   gate capacitance (l = 1, Q near 500) on a channel node biased from the mirror gate, and only the
   trim is MIM. One code now lies within 1% across the three corners, and codes 3 or 4 are picked at
   every corner with three spare codes at each end.

No defined core current
   The source-node diodes tied the core current to the supply and the threshold. The source nodes are
   now fed by tails mirrored from ib. The injection comes from a differential pair with its own loads
   through 400 fF MIM, so the cores' DC current is the same whether the VCO runs or not. The centre of
   the locking range now sits 0.07 to 0.21% below the free-running frequency.

Locking range short at ss_hot
   With 0.8 mA core tails and 1.2 mA of injection, the moved edges at ss_hot were 4.692 and
   4.913 GHz. The cores now take 0.66 mA and the injection tail 1.6 mA, which raises the injection
   ratio and gives 4.632 and 4.958 GHz.

Injection pair in triode
   With the injection gates biased from ib through 22 kohm and 1 kohm loads, ib sat at 1.33 V at
   ss_hot (0.38 V left for the bias cascode) and the pair's drains at 0.78 V. The gates now take 0.7
   of vdd from a poly divider, ib is the reference's own gate (0.82 V) and the loads are 750 ohm,
   which keeps the pair saturated.

Free-running frequency misread after start-up
   A code sweep that started at code 0 read it 1% fast at ss_hot. The loads' AC-coupled gates shift
   their bias while the swing grows, which pulls the tank for several ns. The sweep holds code 0 for
   10 ns after a 150 fC kick on I, and the trim bias resistors were cut from 150 to 26 kohm.

Start from the operating point
   With no kick the oscillation grows from numerical noise for about 12 ns, so the 4.80 GHz run of
   the ilfd bench lasts 27 ns. The sweep and the edge probes start from a kick on I alone, which
   excites both rotations equally. A 200 uA kick left probes near the high edge unsettled and read
   edges 20 to 30 MHz low, so the kick is 1 mA for 150 ps.

ilfd bench run time
   The output drivers take most of the run time: a 15 ns run took 26 s with every load and 7 s
   without the drivers. The edge search then started from per-corner guesses, walked by doubling steps
   and stopped at a 10 MHz bracket. The guesses are gone (see The ilfd bench took 4.80 GHz as locked).

The ilfd bench took 4.80 GHz as locked
   At ss, -40 C, 1.71 V (extracted core, trim 2) the edge search used 4.80 GHz as its locked start
   without probing it and placed its first probe from a table keyed by corner, so its edges (4.76 or
   4.80 GHz raw) changed with the table. The bench now decides lock at 4.80 GHz twice, in a run from
   the operating point with no kick and in a kicked probe like the edge probes, with the same
   decision over windows of the same length, and gives no edges unless both lock, so the six edge
   rows fail where the divider does not lock there. Both are needed: at ss and -40 C the run from the
   operating point held the input's phase while I led Q by 65 degrees, and only the kicked probe
   slipped. The search walks out from 4.80 GHz in doubling steps on a 10 MHz grid, so its edges
   depend only on the circuit.

Edge probes too short for a slow slip
   Probes of 14 ns judged from their last 8 ns could not see a slip that starts after 12 ns. Probes
   now last 20 ns and are judged from their last 10 ns. At tt (extracted core, trim 4) the raw low
   edge stays at 4.57 GHz and the raw high edge moves from 5.07 to 5.09 GHz, because a probe at 5.08
   GHz now completes its pull-in.

Pump, filter and bias
---------------------

Pump charge short of current times width
   The node between each cascode and its switches follows vcp through a pulse and takes its charge
   from the source current. In the first loop this node was about 0.5 pF, and only 240 to 270 uA
   reached the filter during a pulse. The shared dump node also moved 0.3 V in a 1 ns single-sided
   pulse, because the 20 uA amplifier could not take the other side's 300 uA. The series and parking
   devices are gone, and the down switches and cascodes are smaller. The dump capacitor is now 5 pF
   and the amplifier tails 40 uA. The net charge went from 0.77 to 0.93 of 300 uA times the error to
   0.89 to 1.00, from 20 ps to 1 ns.

Switches below the cascodes were not taken
   This arrangement keeps the switched node at a fixed voltage. The 480 um cascode's gate
   capacitance, with its source left floating while off, delayed turn-on by about 0.6 ns, so 20 ps
   errors gave half their charge.

Mismatch at the top of the window at ss_hot
   At 1.71 V the up current falls 6% between vctrl 0.85 and 1.3 V. With a 240 um pmos cascode and
   8 um down switches the mismatch was 5.75%. The 15-unit cascode, doubled down switches and an up
   source trimmed by 1.7% give 4.1%.

Spur fit picked up the tank
   The VCO in the pump bench is not locked to the reference, so its ripple of about 45 mV on vctrl at
   4.8 and 9.6 GHz leaked into a sum over whole reference periods, and a line fitted on its own took
   part of the tone with it. vctrl is now averaged over each VCO cycle, and the constant, line and tone
   are fitted together.

Preset divider at the high resistor corner
   Units of about 1 kohm gave a Thevenin resistance of 5.02 kohm at ss_hot. Shorter units give
   4.61 kohm, and the ratio of equal units holds vpreset at 8/17 of vdd.

First feedback edge lost after closing
   The first arming scheme set a latch from the up flip-flop's output, and the latch released the
   down flip-flop about 0.3 ns after the reference edge at tt. A feedback edge inside that time was
   ignored, so the first UP pulse after closing ran for a whole period (about 2 pC). The ten-cycle
   loop run then swung from +250 ps to -220 ps. An edge-triggered arm flip-flop clocked by the
   undelayed reference now releases both flip-flops, which see ref and fb through matched delays of
   about twice the arm latency (607, 826 and 442 ps at tt, ss_hot and ff_cold). A feedback edge at
   any lag behind the arming reference edge is now counted, and one that leads it by more than about
   0.3 ns still gives an UP pulse first.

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

Driver swing short at ss
   The 24 um output pair needed about 0.65 V of overdrive for 4 mA at ss and 125 C. The 0.5 V gate
   swing therefore left current on the wrong leg, the tail node sat at 0.24 V with the mirror in
   triode, and the far-end swing was 271 mV at ss_hot at the smallest input swing. The pair and series
   switch are now 48 um and the input-stage loads about 1.3 kohm. This gives 320 mV at ss_hot with the
   tail cut from 185 to 160 times the reference.

Enable split between the retiming flip-flops
   The two flip-flops that move the tail and parking switches sampled out_en through one and two
   inverters. An enable edge close to the clock could reach one flip-flop a cycle before the other,
   leaving both switches on or both off for a period, and the gate bench saw pulses down to 5%. A
   synchroniser on the falling clock edge now feeds both, so they sample an enable that settled half a
   period earlier.

Retiming window at ff_cold
   The switches move 300 to 350 ps after the rising edge of in_n at tt, and that delay spreads by a
   factor of about 1.7 between ff_cold and ss_hot. In the first cut the parking switch closed before
   its half-period began at ff_cold, cutting the last pulse to 47.2%. Faster TSPC stages, driver sizes
   that close the arriving switch first, and a small MIM load on the clock bring ff_cold to 48.45%.

Late enable at ss and -40 C
   The synchronised enable reaches the retiming flip-flops late in the clock-low phase. At ss and
   -40 C their two series 1 um pull-ups did not set up in time, the tail switch opened a period late,
   and the shortest pulse was 11.9%. The pull-ups are now 2 um and the d1 and d2 inverters twice as
   wide, which gives 49.9% at that crossing.

Dip when the pair takes the current back
   While gated, the pair's common source floats up. When the tail switch closes, that node's charge
   feeds the tail for tens of picoseconds and the output dips toward zero inside a pulse. A 4 um
   always-on device from the common source to the tail holds it near its working level, which leaves
   about 25 mV of 2.4 GHz ripple on the parked level.

Notch at the tail handover
   The gate bench read lowest_level_mv = 58.5 mV at tt, 16.0 mV at ff_cold and 8.6 mV at ss, -40 C
   and 1.71 V, against a far-end peak near 175 mV. Probes of the internal nodes showed two causes. The
   CMOS en and enb crossed near mid-supply, so xmen and xmpk were both half on for 20 to 30 ps, the
   tail node fell from 0.67 to 0.28 V at tt (0.13 V at ss and -40 C), and both outputs rose together.
   The path from in_n to en took 259 ps at ff_cold and 438 ps at ss and -40 C, which spread the
   handover over most of the 208 ps half-period in which the pair steers to out_n (+5 ps into it when
   enabling at ff_cold, +192 ps when gating at ss and -40 C). No fixed CMOS delay fits that window.
   The tail is now steered by a differential pair, driven 0.8 V below vdd by a CML stage behind two
   CML flip-flops clocked by the input stage's own outputs xp and xn, so the handover tracks the
   signal that steers the output pair. It lands 96 to 144 ps after the rising crossing of xp at the
   five conditions of the gate rows, and lowest_level_mv reads 112.6 to 138.1 mV there (gate bench
   through ``signoff sim``, schematic). The CMOS clock recovery on in_n and its dummy on in_p went
   with it.

Swing lost to the narrow steering switch
   With xmen at 24 um the enabled tail sat about 0.15 V lower than with the 48 um switch, and the
   mirror's output conductance took the far-end swing at tt from 371 to 336 mV. A 48 um hold switch
   beside xmen, opened straight from out_en and closed after the steering, restores the tail level
   without moving current between legs.

Latch clocks load the input stage
   Every 10 fF on xp and xn costs about 9 mV of far-end swing at ff, 125 C and 1.71 V, where 309 mV
   left 9 mV of margin, and the first clocking (100 fF couplings, a 12 um clock pair in the steering
   latch) gave 289 mV there. The clocks are now coupled through 55 fF, the steering driver is
   separate from the latches, and the tail mirror is 186 times the reference (306 mV there).

Race-through on the sine clock
   With equal clock devices, a master and its slave were both partly transparent near each crossing of
   the 0.27 V clock at ff, 125 C and 1.71 V. A slave drifted toward balance while its master opened,
   and a gating edge left a 38.9% pulse. The hold-side clock devices of the masters and of the
   synchroniser slave are now twice the data side, so each master opens late and closes early.

Latch tails out of saturation
   Tails mirrored from ib need about 0.5 V at ff and 125 C, because the reference diode runs at 0.9 V.
   The steering driver's tail sat at 0.30 V and en and enb kept only 0.6 V of swing. The latch tails
   are now mirrored from a copy of the reference into an 8 um lvt diode.

Slow synchroniser at ss_hot
   An out_en edge 80 ps before the synchroniser closed resolved so slowly that the steering moved
   314 ps after xp rose, and the gate bench saw a 22.5% pulse at ss_hot. With the synchroniser slave
   weighted like the masters the shortest pulse is 47.8%.

Steering driver leak at ff and 125 C
   A 4 um standard-threshold driver pair at 0.5 mA sat with its common source at 0.30 V, so its off
   device conducted, en rose only to 1.60 V and xmpk stayed partly on while the hold switch was open.
   The pulses after gating fell to 45.0% at ff, 125 C and 1.71 V. An 8 um pair at 0.4 mA gives 46.9%.

Parking device leak with fast poly
   At ss, 125 C and 1.71 V with fast passives (ss_lowrc of the crossings) the shortest pulse read
   44.99%. The steering driver's loads dropped only 0.63 V there, so enb sat near 1.05 V while the
   driver was enabled. Until the hold switch closed the tail sat at 0.32 V, and the lvt xmpk still
   carried 1.1 mA when xp fell after the steering crossing and about 0.3 mA until the hold switch
   closed, some 700 ps later. The extra current on out_n offset the pulses after enabling (45.9,
   52.6 and 47.6%, and 45.0% after the latest edge), and the hold switch, which opens with out_en,
   did the same to the last pulse before gating (45.3%). A hold pull-up four times stronger closed
   the switch inside the first pulse and shortened it to 43.8%. A standard-threshold xmpk raised the
   supply at tt by 0.13 mA and left 2.9 mV of notch margin at ff, 125 C and 1.71 V. The driver loads
   are now 2.4 kohm, which holds enb about 0.75 V below vdd there, and the shortest pulse reads
   46.6% at the same current (gate bench through ``signoff sim``, schematic).

Runt at the synchroniser's decision
   An out_en edge close to the instant at which the synchroniser decides between two clock cycles
   moved the tail late in the half-period. The latches had cross
   pairs as wide as their data pairs and 6 kohm loads at 50 uA, and the sine on ckp and ckn
   steers their tails only partly, so a latch left near balance followed its input through its hold
   half-period instead of regenerating. The 16 fixed phases of the gate bench never landed in that
   window. With the edge bisected onto the decision both ways, the gate bench read 28.0% at tt, 1.8%
   at ss_hot, 3.3% at tt, 125 C, 1.71 V and 1.6% at ff, 125 C, 1.71 V (``signoff sim`` on 00d4f3c,
   schematic). Wider cross pairs alone, four latches at 100 uA, and three flip-flops in all still
   left runts at ss_hot or moved the handover past the half-period in trial decks. Every latch but
   the retiming slave now has a 2 um cross pair over its 1 um data pair, two more flip-flops give an
   undecided enable two more periods, and the retiming slave runs at 150 uA into 2 kohm with a 3 um
   hold-side clock device, so it switches sooner after xp rises and holds against its master while
   xp is low. The eight latches draw 0.25 mA more than the four did at tt. The shortest pulse, edge
   runs included, is now 49.67, 49.00 and 49.62% at tt, ss_hot and ff_cold, 49.61% at ss, -40 C and
   49.12% at ff, 125 C, 1.71 V (``signoff sim`` on da540af, schematic). The bench's sweep now holds
   each level of out_en for 8 1/32 periods. At 4 1/32, shorter than the new latency, the hold switch
   closed while the steering still parked the current, and a trial of the eight latches through
   ``signoff sim`` left a 40 mV notch at ff, 125 C, 1.71 V (judged then a quarter period from every
   crossing).

Supply overridden in block decks
   The first driver, monitor, quad and bias decks set .param vdd=1.8 after the corner's own value,
   and the driver deck was found running its ss_hot and ff_cold cases at 1.8 V. Those lines are gone,
   and every deck takes vdd from the corner.

Detector gain followed the input swing
   At the smallest CCMILFD swing (0.5 V differential peak) the Gilbert cells of xor_pd did not switch
   fully, and the averaged output moved 5.4 mV a degree at tt against 7.4 mV at 1.2 V. A comparator
   set for 6 degrees at one swing then flagged below 5 degrees at the other. Each detector port now
   passes a CML limiter before the Gilbert cell, and the detector gain changes by about 4% across the
   swing range.

Comparator second stage out of balance
   The second stage of quad_cmp sank 5 uA against the 10 uA that its PMOS carries at balance, which
   added about 5 mV of input offset and took over 12 ns near the trip point. Both sinks now carry
   10 uA.

Equal loads on I and Q in rot_det
   A single flip-flop clocked by I loads I with four clock gates and Q with two data gates, which
   detunes the two tanks against each other. rot_det holds a twin flip-flop clocked by Q that samples
   I, and both slaves share one pair of loads, so the output holds both decisions and stays static.

Level shift in rot_det
   The slave output sits within 0.4 V of vdd. Followers of nfet_01v8 at 10 uA dropped it to 0.6 V and
   left the amplifier tail at 30 mV. Followers of nfet_01v8_lvt, 4 um wide, leave the tail between
   0.12 and 0.48 V over the corners.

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


Layout
------

Every finger extracted as its own device
   The core tails were first drawn as 2 um fingers, 33 for each core tail and 80 for the injection
   tail, and Magic extracts every gate as its own transistor. The extracted core held 171 devices
   against 18 instances in the schematic, and the ilfd bench at tt took 210 s of CPU against 130 s
   on the schematic. The tails are now 6 um fingers (11 for each core tail, 26 for the injection
   tail) against the 2 um reference. The wider fingers carry more current for their width than the
   2 um reference, and the block's current in the ilfd bench at tt rose from 2.97 to 3.38 mA. The
   power budget holds it (34.1 mW at tt in the loop bench), and the widths were kept.

Unequal I and Q wire loads
   In the first drawing every pair took its gate on its outer source column, and the four output
   nets carried 13.6 to 15.8 fF of wiring, because each met2 drop couples mostly to the drops beside
   it and those neighbours differed from net to net. The two inner pairs of each half now take
   their gates on their inner source column, so each half is its own mirror image with p and n
   exchanged, and vss drops stand on the free column between the halves and outside them.

Long drops to the bus
   With the bus stack below the core every drop was 10 um long and each output net carried 16.8 fF.
   The stack now lies over the core pairs, every drop is as long as the stack (5.5 um), and the
   load fell to 12.4 fF.

Tap ring contacts
   The first DRC run failed ten rule groups, all at the tap ring, where contacts of the strips
   overlapped those of the ring sides. The ring sides now run between the top and bottom strips and
   the inner strips abut them.

MIM extraction
   Magic adds about 0.06 fF between the plates of a MIM for each via3 cut, 17 fF on each 14 um
   capacitor and 4.7 fF on each 7 um one, on top of the kit's model. Strapping the top plate with
   met4 strips did not lower it, so the full plate and via array stay, and the extracted netlist
   simulates xcsp and xcgp about 4% above their drawn value.

Trim code moved by the drawn wiring
   With the drawn core the free-running frequency fell by about 1.1% and the trim search picked code
   5 at every corner against 4, 4 and 3 on the schematic, which left two codes of headroom above.
   The ilfd and quad benches had also left off the top's 20 fF wire estimate on each of i and q,
   which the model bench carries, so their free-running frequency sat about 2% above the top's
   (2.405 against 2.359 GHz at trim 4 on the schematic core). Both benches now carry those wires,
   and the gate-oxide tank capacitors in the level above went from 12.2 to 11.2 um, which brings
   the ilfd bench's pick back to 4, 4 and 3.

Logic
-----

Merged window boundaries
   The first band-search window took two windows to complete. A boundary of the trim search's
   continuous windows fell one reference period before the restart that the band search requested,
   so the snapshot toggle changed twice within one clk75 cycle and the clk75 side saw neither
   change. The prescaler now holds a restart until 15 reference periods after the last boundary.

Loss of reference flagged after every reset
   ref_lost rose for about 80 ns after each reset, because the prescaler toggled its activity tick
   only on the fourth edge after reset release, later than the three idle clk75 cycles that declare a
   loss. The tick now toggles on the first edge after release.

Asynchronous reset in Icarus
   With the reset held low from time zero, 15 output bits of the reset test stayed unknown until the
   first clock edge, because an event-driven flop acts only on the reset's falling edge. The reset
   test asserts both resets with a falling edge at 10 ps and checks the outputs before any clock runs.

Ripple limit of the count capture
   The levels are taken on the falling edge of c600, so the three TSPC stages must settle within half
   a 600 MHz period (833 ps) at the capture flops. Against the model, 260 ps a stage kept every count
   within one, while 290 ps a stage read counts eight off. The dividers bench measures the stages
   well inside this.

Band-step proof threshold
   The proof first required three counts over 128 periods. The vco bench shows bank steps near
   4.8 GHz as small as about 31 MHz (3.3 counts), which a difference of two counts can read as two.
   STEP_MIN now resets to two counts, which every such step reaches and a count that does not move
   never does.

Loop model
----------

Start-up kick in the model decks
   An .ic on a tank node reached by the coil made ngspice exit with a segmentation fault and no
   message. The model bench starts the VCO and the CCMILFD with a 200 ps current pulse into one tank
   node.

One run per bank and trim code
   The first VCO deck of the model bench stepped the band code inside one transient and read band 8
   faster than band 4. A bank bit that turns on waits for its 2 um pull-down before its switch
   conducts, and trim bits settle through their bias resistors. Each band and each trim code now has
   its own run, and only vctrl is stepped within a run.

Order of the pump's test pulses
   Pulses of alternating sign 5 ns apart read a charge gain about 20% higher than the same pulses
   8 ns apart, because each pulse met a filter still moving from the one before. The pulses were
   then run in rising order of phase error at the reference period, and later in falling order
   (Pump charge after a pulse of the same sign).

Locking-range fit of the CCMILFD
   The first Adler fit read half-widths of 2 to 13 MHz, while the mean pulled frequency implied about
   115 MHz. The locking term repeats every half output cycle, because it acts through the
   injection's phase, and the fit had used a full cycle. With the corrected period the fit and the
   pulled frequency agree.

Pump charge of the model bench against the pump bench
   The model bench took the phase error between its two sources. Its feedback came through two
   inverters and its reference through refbuf, so about 150 ps of buffer delay entered the table as
   -37 to -55 fC at zero error. The modelled loop then settled 139 to 224 ps late and read ten-cycle
   ratios of 0.79, 0.92 and 0.75. Both inputs now come through refbuf, and the error is taken
   between the edges at the PFD's pins, as the loop bench takes it. The table then reads -1.8 to
   -3.7 fC at zero error and balances within 12 ps.

Pump charge after a pulse of the same sign
   The pump delivers less charge after a pulse of its own sign, and the more so the larger that
   pulse was. At tt a 200 ps up pulse delivered 44.5 fC after a 400 ps up pulse, 51.3 fC after a
   100 ps up pulse and 56.3 fC after a 200 ps down pulse. The model bench's table therefore falls
   from its largest error on each side, and below 300 ps the late side shrinks by about 0.9 a
   period, as in a phase step. At tt this table matches, within about 1 fC, the charges of the
   pulse sequence that the ten-cycle run produced.

VCO tuning points in one run
   The model bench stepped vctrl every 2 ns within one run. The varactor gates follow a step of
   vctrl for some 45 ns, so each point read a curve pulled toward the one before. Band 7 read 43 MHz
   low at 0.85 V at tt, and ff_cold picked band 9 at 392 MHz/V where the vco bench picks band 10 at
   518 MHz/V. Each point now has its own run, with vctrl through the loop filter and the CCMILFD
   kicked into its own rotation, and ff_cold picks band 10 at 534 MHz/V.

CCMILFD free-running frequency against the ilfd bench
   With the schematic core at trim 4 and tt, the model bench read 2.359 GHz and the ilfd bench
   2.405 GHz. The model bench carries the top's wire estimate of 20 fF on each of i_p, i_n, q_p and
   q_n, and the ilfd bench left it off. The ilfd and quad benches now carry it (Layout, trim code).

VCO frequency after start-up
   The VCO's frequency keeps falling for some 300 ns after the operating point. In the model bench's
   deck at tt (band 7, CCMILFD running) it fell 11 MHz at 0.79 V and 12 MHz at 0.85 V between 12 and
   290 ns, while the tuning slope went only from 597 to 579 MHz/V. This drift alone puts the
   ten-cycle run's feedback roughly 20 ps late by period 10, before the loop corrects any of it.

Model bench time with the drawn core
   With the extracted core in every deck that holds the CCMILFD, the bench took 300 to 393 s of CPU.
   It now starts the band search from a guess for each corner and stops at the two bands that
   bracket 4.80 GHz. The VCO step is 5 ps (band 7 at 0.85 V within 0.05 MHz of 4 ps), the pump step
   is 20 ps (charges within about 1 fC of 10 ps), and only trim codes 4 and 7 run.

VCO gain in the whole loop (open)
   The open-loop runs of the whole transistor deck read about 516 MHz/V at tt around the preset,
   while the model bench's and the settling run's VCO decks read 584 to 604 MHz/V near the lock
   point. The gain depends strongly on the swing (641, 589 and 549 MHz/V at 16, 20 and 24 uA of VCO
   bias at tt) and hardly on the trim, and the bias block gives 20.18 uA at tt. The drivers'
   loading and the start-up time were ruled out. The cause is not found, and it makes the model
   correct a phase step somewhat faster than the transistors at tt and ff_cold.

Settling run
------------

Fitted chain
   The settling run holds the transistor bias, reference buffer, PFD, pump, filter and last TSPC
   stage, with the VCO, CCMILFD and feedback divider replaced by a behavioural chain fitted in the
   same bench process. Four VCO runs, loaded by the CCMILFD and the divider chain with vctrl driven
   through the filter, give the static tuning curve over the window, the share of the gain that
   acts at once after a vctrl step, the tank-to-fb delay and fb's edge. A small-signal run gives
   the varactor wells' capacitance on vctrl and its pole.

CCMILFD silent in short VCO runs
   The first fit read the VCO 3 to 5 ns after start-up with only the tank kicked. The CCMILFD then
   started only near 10 ns, so the VCO read 17 MHz high. Each point now gets the rotation-neutral
   kick on i and is read 6 to 8 ns after start-up.

Operating points carried between runs
   Successive tran commands in one ngspice process start from the previous solution. The CCMILFD
   then came up in the other rotation with 0.86 V instead of 1.0 V of i swing, and the VCO ran
   18 MHz higher. Each point now runs in its own process.

Start-up charge taken for a DC current
   The chain first carried about 0.8 uA into vctrl at tt (1.6 uA at ss_hot), read 6 to 8 ns after
   start-up, which moved the settled error to -10 ps at tt and -40 ps at ss_hot. A 24 ns run showed
   -3.6, -0.8, 0.0 and then about +0.3 uA and falling, the wells' charge settling rather than a DC
   current. The chain no longer carries it.

Step and length of the settling run
   A 3 us run at 25 ps steps took 467 s of CPU. The per-period errors at 25 ps lie within 1.5 ps of
   a 12.5 ps run, while 50 and 100 ps steps move the undershoot by 7 and 12 ps. The run keeps 25 ps
   and stops after 180 periods, three times the time constant of the filter zero.

Model against the settling run
   The first comparison at tt gave 66%, with the model at 198 ps after ten periods against 62 ps in
   the settling run. After the model bench's pump table was mended (errors at the PFD's pins, table
   order), the two agree within 3.6 to 12.1%.

Simulation time
---------------

Expression resistors dominated the loop's CPU time
   res_xhigh_po has a voltage-dependent body written as an expression, which ngspice evaluates at
   every iteration. With 50 of them the whole loop took about 25 s of CPU for each ns at 1 ps steps,
   and a 1 ns run fell from 47 s to 29 s when they were res_high_po. Bias and coupling resistors are
   now res_high_po of the same value. In the output driver this moved the retiming clock and gave a
   36% pulse at tt, so its two clock-recovery bias resistors stay res_xhigh_po (49.9% again).

Scratch decks read differently from signoff
   The start-up file that signoff writes sets ngbehavior=hsa and ng_nomodcheck. Without it the pump
   currents moved by up to 1.5%, and plain ngspice rejects nfet_01v8_lvt with w=4 and nf=2 at ff and
   -40 C. Scratch decks are run with SPICE_USERINIT_DIR set to the spice folder of a signoff sim run.

CPU time of the whole sign-off
   The clean-clone CI run of 75b0fec took 1790 s and 154 core-minutes, over the 150 allowed, with
   the flow's 13 minutes and the jitter estimate's runs new in it. The loop bench took 1147 s of CPU at
   tt there against 873 s for the same bench alone on the machine, and the model bench 345 s against
   239 s, because sign-off ran eight jobs at once and the loop bench four simulations of its own, well
   beyond the eight cores. Sign-off then ran four jobs at once and the loop bench two simulations (see
   CI time with the crossing rows for two jobs).

Loop decks on KLU
   At tt, on the same netlists and back to back, an open-loop run of the whole deck at 0.83 V took
   121.7 s of CPU with the default solver and 95.9 s with KLU. Both read 4.7849767 GHz and put the
   feedback edges at 5.08737 and 11.78749 ns. The ten-cycle run with KLU gave the same start error
   (137.953 ps), end error (33.034 ps), 320 cycles, error ratio 0.2395 and 35.727 mW. In the loop
   bench the presets and the ten-cycle run took 604 s at tt and 534 s at ss_hot, against 864 and
   634 s before, with every figure unchanged. The whole loop and the behavioural settling deck run
   on KLU.

KLU crashed on the VCO block deck
   With KLU, ngspice stopped with a segmentation fault on settle_vco0, the VCO loaded by the CCMILFD
   and the divider chain at 0.45 V on vcp, at tt. Its initial solution listed vdd at 0 V. The
   settling fit's block decks and the model bench's decks stay on the default solver.

Settling run shortened to 160 periods
   The settling run's error still falls at its end (at tt -12.0 ps after 100 periods, -6.7 ps after
   160 and -5.6 ps after 180), so the run's length moves its figure, and a shorter run can only raise
   it. The last 20 of 160 periods read 8.324 ps against 6.731 ps for 180 at tt and 19.193 ps against
   18.497 ps at ss_hot, at most 3.7% of the margin to 50 ps, and the model's agreement (8.97 and
   3.9%) does not change. A 50 ps step, which took 125 s of CPU against about 230 s, read a settled
   error of 13.16 ps and a model agreement of 11.10% at tt, so the step stays at 25 ps.

Ten-cycle run waited for the settling fit
   The ten-cycle run started only once the settling fit had ended, 1.5 minutes after the presets at
   tt. It now starts as soon as the presets are known, beside the fit's remaining block runs, still
   with two processes. The loop bench took 454 s of wall time at ss_hot, against 609 s before.

Preset missed the start error at tt (open)
   The two open-loop runs at tt put the first feedback edge after warm-up at 11.7875 and 11.3239 ns,
   464 ps apart for 40 mV of vctrl, where the difference in frequency accounts for about 47 ps.
   Their earlier feedback edges (5.087 and 4.630 ns) show that the divider chain started about two
   VCO cycles apart. The interpolated edge set the reference 250 ps ahead, and the ten-cycle run
   started at 137.95 ps. At ss_hot and ff_cold it started at 249.84 and 250.03 ps. The ten-cycle rows
   are ratios, and the miss is not mended. With the present CCMILFD and drivers the clean-clone run
   of 7e0d9b1 started at 250.04 ps at tt, so the case depends on where the chain starts and can
   return with any change of the netlists.

CI time with the crossing rows
   The clean-clone run of 7e0d9b1 took 164.4 core-minutes and 2142 s on 8 cores with four jobs,
   against 138.5 core-minutes for the release run of 6189262 on another machine. The loop bench fell
   from about 1000 to 838 to 978 s a corner, while the ilfd bench rose from about 280 s at three
   corners to 359 to 499 s at five conditions (probes of 20 ns, the search walked from 4.80 GHz and
   the kicked probe beside the run from the operating point) and the quad bench from about 13 to 25
   core-minutes (its own trim sweep in every sample). The machine's load raised the CPU time of the
   same runs by a fifth to a quarter against runs with fewer jobs beside them. Signoff started the
   loop bench about 11 minutes into the run, after the ilfd, model, pump, quad and vco benches, so
   the load stayed near four of the eight cores for its first part and the wall time ran past 30
   minutes. The loop bench at tt took 488 s of CPU in ``make loop`` alone on the machine, 541 s in a
   clean-clone run with two jobs and 838 s with four, with the same figures. With two jobs (96cc48f)
   CI took 113.0 core-minutes and 2692 s, and every row's value was unchanged, so sign-off now runs
   two jobs and the wall time stays open.

Every finger of a drawn core a transistor
   Magic writes each gate finger of a drawn core as a transistor of its own, so the extracted VCO
   core held 120 of them (60 of them varactor fingers) where its schematic held 36 instances, and the
   loop, model, pump and vco benches charged 6308 s of CPU in the clean-clone run of 66dc993 against
   2894 s in that of 96cc48f. Fingers with the same four nets, model, width and length are one
   transistor drawn N times. ``layout/merge_fingers.py`` writes each such group as one instance with
   m=N, ngspice's multiplier on the kit's device, which scales every part of it (the body resistance
   too) as N instances in parallel would, and mult=N, the kit's own factor in its mismatch term
   (1/sqrt(l*w*mult)), so that the group's mismatch is that of N fingers. Drain and source areas are
   the fingers' means, so their sums stay Magic's. Every configuration simulates that netlist through
   its ``extracted`` key, which signoff matches against the schematic (an instance of m=5 where six
   fingers were drawn was refused) and against Magic's capacitance; ``make gds`` writes it from
   ``signoff extract`` on a copy of signoff/davquad.toml without those keys. The VCO core's 120
   fingers became 28 instances and the CCMILFD core's 69 became 14. In ``signoff sim`` runs of the
   configuration at tt, with five benches at once on the 8 cores, the loop bench took 519 s of CPU
   against 898 s in the CI run of 66dc993, the model bench 199 against 472 s, the vco bench 223
   against 722 s, the pump bench 112 against 257 s and the ilfd bench 241 against 327 s. The tuning
   curves moved by 1 to 2.4 MHz (code 8 at 0.85 V: 4.7686 against 4.7707 GHz), and the band search
   at tt picked code 7 where it had picked 8 (cover margin 175.2 against 193.4 MHz). A single
   instance of the summed width would not do: the kit's models put a fixed body resistance in each
   instance, and their model bins are chosen by width. The clean-clone CI run of 92cc12e took 113.1
   core-minutes of CPU and 2623 s against 196.9 core-minutes and 4492 s for 66dc993, with every row
   met as before. The quadrature error's 3 sigma over its 30 samples moved from -1.178 to +1.040 to
   -1.331 to +1.351 degrees, because each merged group takes one mismatch draw where each finger took
   its own, so every sample is a different one with the same spread in principle.

Progress of make loop
   ``signoff sim`` keeps a bench's output in its command.log and prints the figures only at the end,
   so ``make loop`` showed nothing for six minutes. The loop bench writes each stage with its elapsed
   time and CPU to progress.log in its run folder, and the make target follows that file while the
   bench runs. Its first version followed build/signoff/davquad, while ``signoff sim`` writes to
   build/signoff/davquad.sim.loop by default, so a fresh clone's ``make loop`` still printed
   nothing. The target now names the run folder (build/loop), and a fresh clone of f537c69 printed
   the stage lines as they came.

Run time of the quad deck
   With every load attached, the quad deck took 68 s a sample at 4 ps steps. KLU roughly halves the
   run time, and 10 ps steps change the error by 0.01 degree against 5 ps, because both tanks carry
   the same integration error. Saving only I and Q and stopping at 17 ns, after every one of 30
   samples had settled by 12 ns, leaves about 18 s a sample.

Jitter estimate
---------------

The estimate is made in the model bench at every corner. Figures before a fix come from scratch decks
or earlier versions of the bench, and figures after it from ``signoff sim signoff/davquad.toml model``.

Kicked run against a smooth drift
   The first ISF came from a single kicked transient, with the undisturbed crossings taken as a cubic
   in their count. Neighbouring kick phases then differed by up to 0.5 in the VCO's ISF, because the
   crossings of an undisturbed run wander by about 20 fs over a few ns while the CCMILFD's lock
   transient and its I and Q ringing pull on the VCO. Each oscillator now has a reference run of the
   same deck without kicks, and the fit takes the difference of the crossings (about 4 fs residual
   against 300 fs shifts).

PWL kicks moved the numerical phase
   Each corner of a PWL pulse is a breakpoint, where ngspice cut the step to 0.5 ps and grew it again,
   which alone moved the VCO's crossings by about 25 fs against 60 fs for a 2 fC kick. The kicks are
   now Gaussian pulses of a behavioural source, and trtol=1000 holds the step, so both runs share one
   time grid.

Kicks bunched on a few phases
   Kicks spaced by 3.618 nominal periods fell on only five phases at ss_hot, where the VCO ran 0.5%
   slow. The reference run now goes first, and the kicks are placed on its measured crossings.

Phase still moving after a kick
   After a kick the VCO's phase moves on by 10 to 25% over about two periods, while the amplitude
   settles and the CCMILFD pulls the tank back, and the CCMILFD's I and Q ring against each other for
   about 15 cycles. Each kick is fitted as a step plus an exponential tail with a common time constant,
   and kicks are 3.6 periods apart.

Even part of the VCO's ISF
   The tail's slow noise reaches the phase through the ISF's mean, a few percent of its peak. From
   kicks on tank_p alone the mean read -0.002 to -0.018 at ff_cold, and the 1/f^3 corner ranged from
   2 kHz to 3.6 MHz. Every third kick now goes into both tank nodes, and with one, two and four times
   the charge the mean reads -0.0065 to -0.0067. The corner still moves between 50 and 500 kHz from
   run to run, while the VCO's share of the jitter stays within 0.085 to 0.096 ps.

Oscillator step and kick size
   At 200 steps a cycle the oscillator runs would take about four CPU minutes a corner. The VCO runs
   at 6 ps, whose ISF is 1% below a 5 ps run and 2% below 2.5 ps, and the CCMILFD at 15 ps, within 1%
   of 10 ps. Kicks of 5 and 10 fC on the VCO, and of 4 and 8 fC on the CCMILFD, give ISFs within 0.01
   of each other.

Device noise far from white
   The noise current into the held VCO tank falls as about 1/f^0.85 up to 100 MHz, and the coil's
   series resistance alone gives 4.2e-21 A^2/Hz at low frequency against 5e-23 at the carrier. The
   white part is read at the carrier and the slow part from the noise at each decade below it.

Reference buffer threshold
   The buffer's noise is read with its input at the switching threshold. A dc sweep left the output at
   1.56 V at ss_hot, and a servo with an unlimited linear source let the operating point escape to
   4963 V at ff_cold. A servo limited by tanh now holds the output at half the supply at dc, opened
   above a few hertz by an inductor and a capacitor. The four stages amplify their slow noise about
   20000 times, so the edge jitter is the input-referred noise over the input's slew.

Pump noise folded by its overlap
   Scaling all the pump's noise by the reset overlap overstates its flicker and mirror noise, which is
   slow against the window and passes as the window's mean, scaled by the square of the duty. The noise
   is now folded by the window's sinc. The overlap, counted from 20 ps samples, read exactly 320 ps at
   ss_hot, and the up and dn waves are now interpolated to 0.1 ps (329.6 ps).

Divider kicks too large
   Divider kicks of 2 fC moved the feedback edges by up to 35 ps and left shifts that decayed over
   several feedback periods. The first divider's output moves its edge by about 5e3 s/C, so the CML
   outputs now take 0.05 fC a side and the CMOS outputs 0.2 fC. Twice that charge changes each block's
   sensitivity by less than 1%.

Kicks on neighbouring dividers
   With every block kicked before the same feedback edge, a block's own shift could not be told from
   the change its kicked input made. The first divider, the converter and the fb stage are now kicked
   before rising fb edges and the other two before falling ones, each read at the next, unkicked
   block. The ac-coupled inputs of the second divider and the converter carry about 5% of a shift into
   the next edge, and the propagation gains are fitted with that memory.

Divider chain from held pins alone
   Before the kicks, each divider's edge jitter was taken as its output noise over the slew at a held
   pin. That assumed a flat sensitivity of 1/(C slew), where the kicks show a peak of 4.9e3 s/C just
   before the edge and an opposite tail a period back, and the held fb pin lacked the PFD's 15 fF. The
   dividers' share at tt fell from 0.235 to 0.187 ps with the kicks.

CPU time of threaded runs
   Taking a run's CPU from the change in child usage counted other threads' runs that ended meanwhile,
   and the loop bench's pump deck read 206 s of CPU in 143 s. The model bench now waits on each
   ngspice process and takes its own usage.

Logic flow
----------

Half-period paths in the count capture
   The mark synchroniser ran on the rising edge of c600 and enabled the snapshot flip-flops on the
   falling edge, which left 833 ps for the compare, its fanout and the capture mux, and the path missed
   by 1.9 ns at the slow corner. The synchroniser now runs on the falling edge and the compare is
   registered one edge ahead of the capture. The snapshot flip-flops have no reset, so they map to
   enable flip-flops.

Reset removal at 600 MHz
   With the c600 reset synchroniser on the falling edge too, the removal check of the flip-flops it
   releases failed by 90 ps at the slow corner, because their removal time (0.94 ns) exceeds the
   synchroniser's clock-to-output delay. The reset synchroniser stays on the rising edge.

The clk75 level in the snapshot
   The snapshot samples clk75 as data. Clock tree synthesis put two tree buffers (0.55 ns) ahead of
   that input, on top of up to 0.66 ns of ripple and 0.55 ns of enable flip-flop set-up, and the path
   missed by 0.5 ns. After the tree is built the flow feeds that input straight from the port, and the
   levels pass through a plain flip-flop first.

Adder chains at the slow corner
   The platform's adder map builds subtractors from full-adder cells at about 1.1 ns a bit at the slow
   corner, and the window span missed by 0.57 ns after global routing. The time stamp is registered
   before the span is taken, and ADDER_MAP_FILE is cleared so that synthesis builds its own adders.

Flow run time
   Pin access took 5 CPU minutes with three access points a pin, in both global and detailed routing,
   and each detailed-routing pass took 1 to 3 CPU minutes. The flow asks for two access points (one
   left the full adders with no legal pattern, DRT-0085), reuses the global router's access points in
   the first detailed-routing pass and spreads the placement. It still takes about 14 CPU minutes,
   most of it in detailed routing.

Crossings
---------

Figures in this section come from ``make crossings`` (doc/crossings.rst) and from the block benches
through ``signoff sim`` at the crossing corners of sweep/crossings.toml.

Driver swing at fast devices, 125 C and the low supply
   With fast passives at ff, 125 C and 1.71 V the gate bench gave 282 mV of far-end swing, and 297 mV
   with slow devices under the same conditions, against 300 mV. The poly loads are 15% low there, the
   tail mirror gives 8% less than at tt and the output pair steers less fully at 125 C. The tail went
   from 160 to 180 times the reference (309 and 322 mV there, 5.09 mA a driver at tt), and the case is
   kept as the row driver_swing_fast_hot.

Pump reference at ff and 125 C
   At ff, 1.71 V and 125 C the up current rose to 341 uA against 284 uA down at 0.4 V, and the net
   charge no longer crossed zero. The lvt pmos threshold falls to 0.09 V there, and with the reference
   source's gate on its cascode's drain both devices share one VSG (0.27 V), less than their two
   saturation voltages (0.19 and 0.13 V). The pump's pmos sources (reference, up source and amplifier
   tail) are now standard-vt at unchanged sizes, and the cascodes and switches stay lvt for the
   compliance at 1.3 V.

Pump cascode bias
   The 9 kohm drop between the pmos gates and the level shifter below it left the sink copy's cascode
   60 mV at ss and -40 C, and the up current fell to 276 uA against 300 uA down. The cascode gate now
   comes from a quarter-size lvt diode on its own 20 uA copy of the reference, so the sources' drains
   sit near 0.25 V below vdd and follow threshold and temperature. The reference branch carries 40 uA,
   which halves its share of the up current's noise (pump jitter 0.184 against 0.200 ps at tt), and
   the mismatch is at most 4.5% over the window at all seven corners. The pump draws 37 uA more.

Down dump switch at ss and -40 C
   After the bias fix the net charge at zero error stayed near -17 fC at ss and -40 C. The PFD's dnb
   leads dn, and at that corner the lvt switches conduct only near the top of the swing, so the dump
   switch opened about 70 ps before the output switch conducted and ndn dipped by 0.18 V, which
   refilled from vcp. A 6 kohm poly resistor in the dump switch's gate holds it closed a little longer
   (-10.0 fC, 31 ps of static offset).

CCMILFD at ss and -40 C
   The trim search picked code 2 (2.403 GHz), the raw locking range ran from 4.76 to 5.04 GHz with
   its centre 1.95% above twice the free-running frequency, and at 4.80 GHz I led Q by 65 degrees
   (ilfd bench, extracted core, ss, 1.71 V, -40 C, slow passives). The channels of the gate-oxide
   tank capacitors were biased from the mirror gate, 0.87 V there against 0.83 V at tt, so each gate
   sat only 0.83 V above its channel, on the steep part of the lvt C-V curve. The per-side swing
   grows from 0.27 V while running free to 0.36 V (I) and 0.56 V (Q) at 4.80 GHz, and over that rise
   one capacitor's large-signal value at 2.4 GHz falls from 77.9 to 75.4 and 73.2 fF (3.3 and 6.1%),
   against 84.1 to 83.0 fF (1.2%) at tt. The oxide is about 70% of the tank capacitance, so the
   injected tank ran about 2% faster than the free-running one that the trim search reads. The tail
   headroom, the injection tail (tj at 0.26 V) and the injection gate bias were ruled out: with only
   the capacitor bias changed the centre came back to +0.30% and I led Q by 89.8 degrees. The
   channels are now held at 0.3 of vdd from a tap of the injection gate divider, so every gate stays
   between 0.81 and 1.66 V above its channel over the whole swing at every corner and crossing, where
   the same rise of swing costs 0.45%. The capacitors went from 11.2 to 10.7 um to keep the trim
   range centred. At ss and -40 C the search now picks code 5, the raw range runs from 4.57 to 5.09
   GHz with its centre 0.26% above twice the free-running frequency, and I leads Q by 89.8 degrees.
   The drawn core did not change.

Trim switch above 1.95 V
   With its bit set, each open trim branch was held at the bit level through 26 kohm, so the drain of
   the off switch carried the tank swing on vdd and reached 2.07 V against its grounded gate (ilfd
   bench, extracted core, tt, code 4, xtrim_q.xs2). Each branch node now takes half the bit level
   from two 52 kohm resistors, which leaves 26 kohm for settling and keeps the node between 0 and
   1.18 V at every corner and crossing. The dividers draw 64 uA from each set bit across both trims
   at tt, from the trim pins.

Margins of the lock edges
   The design aims at 48 MHz (1%) on every moved lock edge against 4.70 and 4.90 GHz. In the
   clean-clone run of 7e0d9b1 (ilfd bench, extracted core) the low and high margins are 111 and 131
   MHz at tt, 61 and 63 MHz at ss_hot, 149 and 190 MHz at ff_cold, 112 and 145 MHz at ss, 1.71 V,
   -40 C with slow passives, and 88 and 79 MHz at ff, 1.71 V, 125 C with fast passives. The crossings
   sweep on c3f357d gives 67 and 64 MHz at ss, 125 C with fast passives and 144 and 182 MHz at ff,
   1.89 V, -40 C with slow passives. Every edge clears the aim; ss_hot, at 61 MHz, has the least.

Gate to bulk on the tanks (open)
   The tanks of the CCMILFD sit at vdd from the coil centre taps, so every gate on I or Q (the core
   and coupling pairs, the gate-oxide capacitors, the first stages of the loads) reaches vdd plus the
   swing against the grounded bulk: 2.02 to 2.23 V over the corners and crossings (ilfd bench,
   gate_bulk_max_v). While the channel is inverted the oxide sees gate to source and gate to drain,
   which stay at or below 1.91 V, and those pairs with drain to source make the judged figure
   device_voltage_max_v. Holding gate to bulk below 1.95 V would take a lower tank common mode, which
   changes the core's topology and every load coupled to I and Q, and is not made.

Two-stage locked run of the quad bench
   The locked run of every quad sample ran to 32 ns for the sake of late locks, while every sample
   at tt locked by 10.8 ns. The run now stops at 19.5 ns, and a sample that has not locked 3 ns
   before that run's window opens is run again from the operating point to 32 ns. On the same cells
   the 30 samples at tt were all kept at 19.5 ns with the same lock times, each error within 0.0091
   degree of its 32 ns run, and the 3 sigma figure read -1.178 degree against -1.183. The nominal
   sample at ss_hot locked at 15.6 ns and read 0.011 degree off at 19.5 ns, so a lock inside the
   lead is run to 32 ns. The two stops are ten 1.25 ns periods of the input and the 10 ps grid
   apart, because on the same waves a first stop of 18 ns moved the figure by up to 0.015 degree
   through edge interpolation alone. The locked run fell from 24.5 to 15.3 s of CPU a sample.

Cost of the quad bench's trim sweep
   The sweep of 23 ns at the ilfd bench's 7 ps spends three quarters of its time evaluating devices
   and about a tenth factoring and solving, on KLU. The sparse solver gave the same eight
   frequencies with 4.9 s of factoring against 3.6 s, and saving only I changed neither the
   frequencies nor the run time. Holding code 0 for 8 ns in place of 9 ns kept every pick on five
   samples at tt and the nominal samples at ss_hot and ff_cold, but moved the frequencies by up to
   0.12% at tt and 0.21% at ss_hot, because the frequency of code 0 still moves by about 0.1% a ns
   at 9 ns. The sweep is unchanged, and a sample at tt costs about 39 s of CPU.

Lock range to 3.66 GHz at ff and -40 C
   With the new capacitor bias and the drivers' CMOS clock recovery still on I and Q, every probe
   from 4.80 GHz down to 3.66 GHz locked at ff and -40 C (ff_cold, and ff_highrc with slow
   passives), so the centre of the range read 8.5% below twice the free-running frequency. A probe at
   4.20 GHz on the old capacitor bias locked at 2.100 GHz too. Once the clock recovery and its dummy
   left the drivers, the raw low edge at ff_cold reads 4.53 GHz and the centre +0.47% (ilfd bench at
   ff_cold through ``signoff sim``, extracted core). The self-biased inverters that loaded I and Q
   are the likely cause, which was not traced further. The edge walk now stops 10% from 4.80 GHz,
   where the VCO's bank ends, and a range that reaches beyond reads as that bound.

Quad deck held a typed trim code
   The quad deck ran trim code 4 and each crossing typed its own code into sweep/crossings.toml, so a
   change of the core moved the pick while the deck stayed. The quad bench now sweeps the eight codes
   free-running on its own sample, picks the code with the ilfd bench's trim search and runs the
   locked deck at that code from the operating point with no kick. Both decks take the sample's seed
   from the header, and the bench fails when their operating points differ. Against a sweep at the
   ilfd bench's 10 and 2.6 ns, the shorter sweep (9 ns, then 2 ns a code) read every code within
   0.09% and picked the same code at tt (4) and ff_hot (2), nominal sample, extracted core.

Quad run ended before lock
   With the lock judged, the 17 ns run failed at tt on the nominal sample, because I still moved
   0.135 degree a ns against the input over its 14 to 17 ns window. The oscillation grows from
   numerical noise to full swing by 10 ns at tt and 17 ns at ff_hot, then settles in about 3 ns. A
   sample now fails unless I against the input (1 degree) and I against Q (0.2 degree) have settled
   to the window's mean before its 3 ns window, with under 0.1 degree a ns of drift, and the run is
   long enough for every corner and crossing (see Two-stage locked run of the quad bench).

CCMILFD input sensitivity
-------------------------

Tail current from the kit's drain-current vectors
   Summing the tail fingers' drain currents with a sign from terminal order gave 70 uA, not 780 uA,
   because the kit's current follows the channel whichever terminal the extraction calls the drain.
   The bench adds the magnitude of each finger.

Injection current of a running core
   With no drive, the injection device's 4.8 GHz current still read 35 uA, the core's own second
   harmonic, which near the free-running frequency is as large as the injection that locks. The ratio
   is calibrated against drive in runs with 50 ohm across each tank, which stops the oscillation.

Loop bench
----------

Two open-loop runs
   The preset vctrl came from a parabola through three open-loop runs 30 mV apart, about 340 s of CPU a
   corner. Two runs 40 mV apart and a straight line give the same vctrl within 0.1 mV at tt (0.8593
   against 0.8594 V). The first feedback edge is not smooth in vctrl, because the divider chain starts
   on a different CCMILFD cycle, so the line put the reference 138 ps ahead at tt where 250 ps was
   aimed, against 295 ps from the parabola. The ten-cycle rows are ratios of the measured errors, and
   both runs start in lock with a phase error of the right sign.

Lock count flipped on a feedback edge at a VCO edge
   With the merged cores, a ``signoff sim`` run of the loop bench at tt read 321 VCO cycles in the ten
   reference periods, where the divider chain gives 320. From the fourth period on, each feedback
   edge sat within 0.1 to 1.8 ps of a VCO rising crossing, 23 ps later than in the first period,
   because the CCMILFD's delay follows the VCO's frequency (+0.32 ps/MHz at tt) as the loop pulls it,
   and a count of the edges inside the window flips by one on a picosecond. The bench now reads the
   count as the VCO's phase from the first feedback edge to the last, interpolated between VCO edges,
   and rounds it (``measure.cycles_between``): 320.108 cycles on the same waveform. A divider that
   counts 31 or 33 moves it by whole cycles, and ``tran_vco_phase_cycles`` prints the unrounded value.

Release run
-----------

``signoff run --release`` ran once on 6189262, in the clean clone of the CI run, on both configurations
(``-j 4`` for the core and ``-j 5`` for the whole design, with the crossings sweep running beside it).
Both gave SIGNOFF PASS: 38 of 38 spec items and 4 of 4 faults for signoff/davquad.toml, and every check of
signoff/ccmilfd_core.toml, with every figure equal to the CI run's. The release bars found no open item,
because no row of the specification stands on signoff/pending. The four items there (ilfd_slow_cold,
quad_run_length, power_with_logic and vco_swing_bank) are open design items that no row of the sign-off
judges, and they stay open with their best figures.

Clock gating of the logic
-------------------------

SystemVerilog keyword as an instance name
   The clock gate wrapper first named its kit cell instance ``cell``, which slang rejects ("expected a
   declaration name"), because ``cell`` is a configuration keyword in SystemVerilog. The instance is
   named ``gate``.

Window counts read one window late
   With the boundary stamp and the count on a gated clock, every window count of the logic bench read
   the previous window's (401 against 390 edges), because the harness read the count at the rising
   edge of count_valid, before the gated flip-flops had taken their values in the same time step. The
   harness reads the count in the read-only phase of that time step. The logic itself samples the
   count one clk75 cycle later and was never affected.

No dump under the cocotb runner
   The activity run wrote no VCD ("dumping is suppressed"), because the runner passes vvp ``-none``
   unless waveforms are asked for, and with them it writes FST. The flow bench sets SIM_CMD_SUFFIX to
   ``-vcd``, which comes after ``-none`` on vvp's command line and overrides it.

RTL activity reaches the ports only
   ``read_vcd`` with the RTL bench's VCD annotated 102 of about 10,700 pins, the ports alone, because
   OpenSTA matches a VCD or SAIF name to a leaf pin, and an RTL register is a net of the flattened
   netlist. The flow bench writes the window as SAIF for the routed netlist: every flip-flop's Q takes
   the activity of the register bit it is named after, every clock gate's GATE that of its wrapper's
   enable, and the ports their own. It fails unless ``report_activity_annotation`` counts every pin
   written.

Recoded state registers
   Two flip-flops of the routed netlist (capture.state[2] and control.attempt[2]) had no register bit
   in the VCD, because synthesis had recoded those state machines. Synthesis runs with ``-nofsm``, so
   every state register keeps the RTL's encoding.

Delay cells taken for latches
   The first activity file stopped on hold277 (dlygate4sd3_1), a hold-repair delay cell, because every
   cell name starting with ``dl`` was taken for a latch. Latches are the dlx and dlr cells.

Clock trees in lock
   With the parts that idle in lock gated, the first routed layout drew 2.66 mW in lock at tt, 1.12 mW
   of it in the c600 tree. Clock tree synthesis had built the ungated branch of c600 (the capture's
   clock gate and the two flip-flops of its enable synchroniser) from nine clkbuf_16, three of them
   delay buffers matching the gate's subtree, each about 0.12 mW at 600 MHz, and the ungated clk75
   registers from nine more. The tree is built from clkbuf_2 to clkbuf_8 with no delay buffers and no
   insertion delay of the gates' subtrees.

Enable path of the capture gate
   With the delay buffers, the enable synchroniser's clock came 0.9 ns after the gate's, and its last
   flip-flop (dfstp_1, reset to 1, 1.17 ns from clock to output at the slow corner) missed the gate's
   setup by 0.70 ns. Without the delay buffers, and with the synchroniser carrying the inverse of wake
   so that it maps to a flip-flop with a reset, the path has 0.17 ns of slack at the slow corner.

Hold of the level flip-flops behind the capture gate
   c300 moves 0.13 ns after c600 rises and is sampled on the falling edge, so the level flip-flops
   hold only while their clock arrives less than about half a c600 period after the port's, plus the
   delay of the c300 input. Clock tree synthesis had put two clkbuf_8 (the root buffer and a
   branch buffer) ahead of the capture gate, and with the gate's own subtree the clock of levels_raw[0]
   arrived 1.43 ns after the port's at the slow corner. It missed hold by 0.096 ns there, and the
   repair after clock tree synthesis could not close it. ``flow/post_cts.tcl`` removes the buffers
   ahead of the gate and the enable synchroniser, which are placed beside the port, so the port drives
   them directly. The clock now arrives 0.99 ns after the port's, and levels_raw[0] holds with 0.33 ns
   to spare at the slow corner.

Clock roots named to clock tree synthesis
   Naming the clock roots without c600 (``-clk_nets``) left the c600 port unbuffered, but the tool then
   built trees for the four named nets alone and none for the gates' outputs under clk75 and pclk
   (4 of 13 clock nets). The buffers ahead of the capture gate are removed after clock tree synthesis
   instead, and the step fails unless the port then drives exactly the gate and the two synchroniser
   flip-flops.

Power in lock above the limit
   The first routed layout with the gating drew 1.554 mW in lock at tt against the 1.5 mW of
   logic_power. 0.28 mW of it went to the four clkbuf_8 of the ungated c600 branch, one of them a dummy
   load that balanced the branch holding a single synchroniser flip-flop. Another 0.09 mW went to the
   two status copies (61 flip-flops each), which were clocked on every round trip of the continuous
   status handshake, about every six clk75 cycles. With the c600 buffers removed and the status copies
   clocked only when the status word changes, the logic draws 1.078 mW in lock at tt (``signoff sim
   signoff/davquad.toml flow --corner tt`` on 7afc009 plus the working tree).

Status copy empty after a bus reset
   The bus copy of the status word was first clocked when a flag from clk75, sent with the acknowledge,
   said that the word had changed. A bus reset alone then left the copy at zero until the word next
   changed, so STATUS read 0x0 in lock, and the new logic case bus_reset_in_lock failed. A copy taken
   while a reset of one side left the handshake out of step would have stayed wrong in the same way.
   The bus side now compares the word it is offered with its copy at each acknowledge and takes it
   when the two differ, so the flag is gone.

VCO core layout
---------------

Via1 enclosure at the lane ends
   The met2 lanes of the bank bits first ended 0.075 um past the via1 cuts of the drops that land
   on their ends, and KLayout's m2.5 and Magic's met2.5 (0.085 um on two adjacent edges) flagged 40
   and 160 places. Every lane now runs 0.175 um past its last cut.

N-diffusion far from a tap
   Magic's LU.2 found the pull devices and switches of bits 2 and 3 more than 15 um from a p-tap, and
   once those had taps, the cascode as well. Each side of a bank bit has a tap beside its vss column,
   tied to it in met1, and a tap column stands on each side of the cascode, joined to the vss bus.
   One of the cascode taps was first given with its corners right to left, which drew its cut arrays
   inverted (psdm.2 and licon.1). The cascode taps now take sorted corners.

Tank capacitance of the drawn core
   With the drawn core extracted and the fixed MIM at the schematic's 339 fF (drawn 9.5 um by 17.3 um),
   the core bench's band search picked code 0 at tt, which ran at 4.78 GHz at vctrl 0.85 V. Each tank
   node carried 134 fF of extracted wiring. Magic counts the met3 to met4 overlap over every MIM as
   wiring beside the MIM device, about 0.09 fF/um2 of plate (31 fF on each coupling MIM), and the two
   met4 tank sheets ran 0.6 um apart along the axis, which gave 15.2 fF between tank_p and tank_n. The
   sheets now stop at the bank MIMs' inner edge, 3.1 um apart, which leaves 11.3 fF between the tanks
   and 124 fF on each of them. The fixed MIM went to 9.5 um by 11.6 um (about 228 fF against 339 fF),
   and the core bench picks code 8 at tt, 7 at ss_hot and 10 at ff_cold. The vco bench, with the
   extracted CCMILFD as load, picks code 8 at tt and puts 4.80 GHz at vctrl 0.90 V.

Finger widths of the drawn core
   Drawn with narrow fingers, the core extracted to 188 MOS devices against 36 instances in the
   schematic, one for every finger, and the vco bench took about 836 s of CPU time at tt. The fingers
   are now as wide as each device's role allows, and the extracted core holds 120 devices. Every
   instance keeps its total W, L, model and connections, and nf in netlist/vco_core.spice is the drawn
   finger count.

   .. list-table::
      :header-rows: 1

      * - Instances
        - W/L (um)
        - Fingers
        - Finger width (um)
      * - xtail
        - 280/0.5
        - 10
        - 28
      * - xcasc
        - 140/0.15
        - 7
        - 20
      * - xcore_p, xcore_n
        - 24/0.15
        - 6 each
        - 4
      * - xsw0 to xsw3
        - 4, 8, 16, 32/0.15
        - 1, 2, 4, 8
        - 4
      * - xvarhi_*, xvarlo_*
        - 17.5/0.5
        - 5 each
        - 3.5
      * - xpull_*
        - 0.42/2
        - 1 each
        - 0.42

   The gates of the core pair carry the tank swing and are contacted at both ends. The varactor gates
   are contacted at both ends as well, and their fingers go no wider than 3.5 um, because the gate poly
   sets the varactor's Q at 4.8 GHz.

   The 28 um tail fingers do not fit below the cascode, so the tail is drawn in two halves of five
   fingers either side of it, each with a substrate tap column on its outer side that stands on the
   ring. The foot node and the tail node are joined in met3, and bias_hi leaves the cascode in met3 over
   the tail halves. The tank tracks lie over the core pair. Both halves must still mirror each other,
   so the seven cascode columns are drawn alike in met2 and only their via2 cuts tell sources from
   drains, and both drops of bit 0's single switch finger reach lane 3.

   The tank nodes kept their extracted wiring within 3 fF (127 fF each, 8.8 fF between them), but the
   second gate bars add about 5 fF to each varactor gate node (63 fF against 58 fF). At ss_hot, where the
   core bench picked code 7 with either drawing, the core ran 25 MHz lower at vctrl 0.85 V. The fixed MIM
   went from 9.5 um by 11.6 um to 9.5 um by 11.35 um (about 223 fF), and moved up 1.3 um to keep
   capm.11's 1.34 um from the met3 foot bar. The core bench picks code 8 at tt, 7 at ss_hot and 10 at
   ff_cold, with core_band margins of 199, 159 and 160 MHz. The vco bench picks code 7 at tt, locks at
   vctrl 0.81 V with a cover margin of 181 MHz and takes 546 s of CPU time.

VCO gain in the loop
--------------------

Gain of the whole deck's open-loop runs
   The first release's two open-loop runs at tt (loop bench, schematic) read 4.78498 and 4.80545 GHz with
   vpreset at 0.83 and 0.87 V, which is 512 MHz/V against the presets. Averaged over whole VCO cycles of
   the same window (8 to 17.7 ns), the VCO's own vctrl was 0.8331 and 0.8673 V, and against those the
   runs read 598 MHz/V, the static gain of the VCO decks (604 MHz/V). The tank's start-up puts charge on
   vctrl that leaves only through the preset path. It lifted vctrl by 14 and 12 mV 2 ns into the runs,
   and by the window it held vctrl 3 mV above the lower preset and 3 mV below the upper one. With the
   drawn core the open-loop runs at tt read 489 MHz/V against the presets and 566 MHz/V against their
   own vctrl, against 570.5 MHz/V in the settling fit and 571.8 MHz/V in the model bench (loop and model
   benches at tt, extracted core, band 8). The loop bench prints both (tran_preset_gain_mhz_per_v and
   tran_open_gain_mhz_per_v). The preset vctrl is not affected, because the closed run starts from a
   preset of the same deck.

Varactor bias behind a vctrl step
   A step of vctrl first moves each varactor gate by the share of the divider between the varactor and
   its 0.7 pF coupling MIM, and the gate returns to its bias only as that charge leaves through the gate
   resistor and then through the bias divider. With 200 fF at bias_hi and bias_lo the divider node moved
   with the gates: 8 ns after a 30 mV step bias_hi had moved 3.9 mV and bias_lo 2.2 mV (13% and 7% of
   the step), and 194 ns later they still stood at 1.6 and 1.9 mV. The gain was 567 MHz/V 8 ns after
   the step, 584 MHz/V after 30 ns, 597 MHz/V after 70 ns and 607 MHz/V after 194 ns, against 654 MHz/V
   static, so the loop saw about 0.9 of the static gain at its crossover (about 53 ns) and over the
   ten-cycle run (67 ns). The model, fitted with the static gain, therefore corrected a phase step faster
   than the transistors. The gate resistors are not the cause, since 50 and 10 kohm feed the same divider
   node. These figures come from a scratch deck of two VCO copies on their coils, one held and one stepped
   down at 40 ns (schematic core at tt, band 9, 4 ps steps, with signoff's start-up file).

Start-up drift of the free-running frequency
   The tank's swing pumps both bias nodes below the divider's levels at start-up (bias_lo 40 mV below
   0.88 V 2 ns after the operating point), and with 200 fF they recover over several hundred ns. At
   constant vctrl the free-running frequency fell by 4.9 MHz between 2 and 36 ns and by another 17 MHz
   over the following 200 ns (same scratch deck), about 5 MHz during the ten-cycle run, which the loop
   corrects on top of the phase error.

Bias decoupling
   xcdec_hi and xcdec_lo are 10 pF of MIM each (70.7 um square). The same step then moves bias_hi by
   0.8 mV and bias_lo by 0.45 mV (2.7% and 1.5%), the divider's poles move to 0.44 and 1.2 us, and the
   gain reaches 612 MHz/V 12 ns after the step and 628 to 632 MHz/V from 30 ns on, against 645 MHz/V
   static. After the first 20 ns the free-running frequency drifts by 2.3 MHz over 214 ns. The cost is
   2 x 5,000 um2 of MIM, about a tenth of C1 (half that on both MIM layers), and no current. A divider
   stiff enough to put its pole above the crossover instead would need about 4 kohm at each node, or
   some 100 uA more from the supply. With the extracted core the vco bench at tt keeps every row met
   (code 8, 562.7 MHz/V static and 512.8 MHz/V 4 to 8 ns after its step, device voltages up to 1.855 V),
   where the schematic core with 200 fF read 627 and 468 MHz/V.

Gain lags in the model and the settling run
   The model bench and the settling fit measure the gain the loop sees at the lock point. Two copies of
   the VCO on their coils start at the lock vctrl, and one is stepped down by 30 mV at 4 ns. A third,
   short run held 30 mV below gives the static gain between 2.5 and 4 ns. Their difference in 2 ns
   windows up to 14 ns after the step, over the static gain, is fitted as 1 - s_b - s_g exp(-t / tau_g).
   The same deck's ac run gives the divider's share s_b, as the plateau by which bias_hi and bias_lo
   follow vctrl between the divider's pole and the gates', and its time constant tau_b from the
   plateau's corner. tau_g comes from a grid of 0.5 to 40 ns, and a tau_g at either end of the grid fails
   the fit. The loop model holds each lag as a state x behind vctrl with dx/dt = (vctrl - x) / tau, and
   the VCO tunes on (1 - s_g - s_b) vctrl + s_g x_g + s_b x_b. The bandwidth and the phase margin take
   the same lags in the open-loop gain, and the settling run's behavioural chain carries them as two RC
   lags on copies of vctrl. Fitting the divider's share in the transient instead left it ill-defined
   over 14 ns, and at ss_hot it came out at -2%.

Time step of the gain step
   The gates' recovery depends on the step. On the extracted core at tt, 18 ns after a step the gates
   of the two copies still differed by 1.72 mV at 4 ps, 2.09 mV at 6 ps and 2.76 mV at 8 ps, and their
   recovery was two to three times slower at 8 ps. On the schematic core 4 ps stays within 0.3 mV and 1%
   of frequency of a 1 ps run. The gain step runs at 4 ps, the step of the ten-cycle run.

CPU time of the gain step
   Three copies of the extracted VCO over 36 ns took 149 s. Two copies over 18 ns with KLU and a 4 ns
   run for the static gain take 18 to 32 s, against about 410 s for the rest of the model bench at tt.
   The settling fit's run at the guess no longer carries the old step and stops at 12 ns instead of
   15 ns (26.8 s), and the loop bench's band search takes two probes of 4 to 9 s. At tt the loop bench
   took 891 s and the model bench 431 s, most of the growth over the 541 and 210 s of the CI run of
   96cc48f coming from the extracted VCO core.

Gain step without the CCMILFD
   The gain step ran both VCO copies on their coils alone, while every other VCO deck of the model
   bench and the settling fit carries the CCMILFD. Each copy now carries its own CCMILFD with its
   trims, dummy load and first divider. KLU stopped that deck with a segmentation fault, as it does on
   the settling fit's VCO decks, so it runs on the default solver, and its CPU time at tt rose from
   5.7 to 19 to 22 s. Against the clean-clone CI run of 92cc12e, that of 78092ce reads the gates' lag
   as 0.145 over 13.9 ns at tt (0.137 over 10.0 ns before), 0.136 over 19.5 ns at ss_hot (0.118 over
   11.2 ns) and 0.157 over 9.0 ns at ff_cold (0.152 over 8.0 ns). The phase margin is 61.0, 55.6 and
   62.2 deg (61.6, 56.6 and 62.3 before), and the model's ten-cycle ratio 0.278, 0.255 and 0.362
   against the transistors' 0.104, 0.096 and 0.323. The pump bench's VCO still runs on its coil alone.
   Its band search finds its own code for that (Band code of the loop and pump benches), but its gain
   and the spur figure drawn from it are those of the unloaded VCO (open).

Band code of the loop and pump benches
   The loop bench took band 7 at tt from a table, and the drawn core moves the bank. It now makes the
   band search's own choice: the VCO, loaded by the CCMILFD, is probed at vpreset (0.85 V) from the reset
   code 8 toward 4.80 GHz until two adjacent codes bracket it, and the nearer one is kept (tran_band). A
   bank that does not reach 4.80 GHz fails the bench. The trim stays a table of the bench, 4, 4 and 3
   at tt, ss_hot and ff_cold, which the ilfd bench's picks (4, 5 and 2) have left behind at ss_hot and
   ff_cold (open). The pump bench's VCO ran at 4.91 GHz with a stale table. It searches the same way on its own
   VCO, which carries its coil alone, so its code sits above the loop's, and then puts 4.80 GHz at the
   vctrl found from two runs 40 mV apart (lock_band, lock_vctrl_v and vco_ghz, trapezoid-corrected).

   ======== =========== ========== =============== ============== ============
   Corner   lock_band   vco_ghz    kvco_mhz_per_v  ref_spur_dbc   cpu_s
   ======== =========== ========== =============== ============== ============
   tt       10          4.79902    568.7           -81.4          257
   ss_hot   8           4.79905    546.9           -76.4          157
   ff_cold  12          4.79779    480.0           -78.8          186
   ======== =========== ========== =============== ============== ============

Settling run preset
   The pump's preset path holds vctrl a few millivolts off vpreset (6.9 mV below it at tt), and the
   settling run was preset at the fitted lock point itself, so its VCO started about 4 MHz slow and the
   settling run trailed the ten-cycle run by up to 44.8 ps. A first open behavioural run now measures
   that offset (settle_preset_offset_mv) and the settling run is preset against it, as the ten-cycle run
   is preset from its own open-loop runs. The two then agree within 10.1 ps over the ten periods at tt,
   6.5 ps at ss_hot and 10.5 ps at ff_cold.

Ten-cycle run against the model
   The settling run carries the fitted lags behind the transistor PFD, pump and filter, and follows the
   ten-cycle run, so the gain the loop sees is now the fitted one. At ff_cold the model agrees with both
   (0.361 against 0.328 and 0.368), but at tt and ss_hot it still corrects far more slowly (table below),
   and without any lag it reads 0.252 at tt, so the remaining difference is not in the VCO gain. It lies in
   what the model does not take from the settling run's transistors, the PFD, the pump and the filter, or
   in the CCMILFD's delay against frequency (0.3 ps/MHz), which the model leaves out: against the settling
   run the model trails by 32 ps after ten periods at tt and overshoots by 16 ps where the settling run
   overshoots by 70 ps. Scaling the model's pump table by 1.06 moves its ratio by only 0.03. This is open.
   In an earlier run at ff_cold (band 9) the ten-cycle run came up in another state than its own open-loop
   runs before the loop closed (1.343 V of swing and 20.77 mA from the supply against 1.443 to 1.449 V and
   21.06 mA), and its VCO ran 8.5 to 9.2 MHz faster than the open-loop runs at its preset, which corrects
   about 12 ps a period without the loop, and it read 0.076. The loop bench prints that offset
   (tran_closing_offset_mhz, 4 to 8 ns) and warns beyond 1 MHz.

Figures at each corner
   Loop and model benches on the extracted core of each run's time (signoff sim, one corner a run).
   The clean-clone CI run of 66dc993 read the same lock_correction, model ten-cycle ratios,
   settle_error_ps, model_error_pct, bandwidth and phase margin at every corner.

   ======================================== ================ ================ ================
   Figure                                   tt               ss_hot           ff_cold
   ======================================== ================ ================ ================
   band (loop bench)                        8                7                10
   band (model bench)                       8                7                10
   static gain, settling fit (MHz/V)        570.5            533.7            502.6
   static gain, model bench (MHz/V)         571.8            532.2            508.8
   gates' share and lag (model bench)       0.138, 10.0 ns   0.117, 11.2 ns   0.153, 8.0 ns
   divider's share and lag (model bench)    0.027, 0.83 us   0.018, 1.07 us   0.033, 0.64 us
   gain at the crossover (MHz/V, model)     554.7            520.4            491.3
   bandwidth_mhz (model)                    2.692            2.770            2.233
   phase_margin_deg (model)                 61.48            56.59            62.29
   tran_error_ratio (lock_correction)       0.108            0.099            0.328
   settling run, ten-cycle ratio            0.144            0.125            0.368
   model ten-cycle ratio (loop bench)       0.272            0.243            0.361
   ten_cycle_ratio (model bench)            0.269            0.244            0.358
   settle_error_ps (settled_lock)           10.1             22.4             11.0
   model_error_pct (model_agreement)        14.5             13.3             1.9
   tran_closing_offset_mhz                  0.03             -0.2             0.09
   ======================================== ================ ================ ================

   The model's bandwidth at tt is 2.69 MHz, because the extracted core's static gain is 572 MHz/V and the
   pump's charge gain 258 uA, and the lags take the gain at the crossover down by 3%. The model bench's
   runs took 431 s of CPU at tt, 452 s at ss_hot and 386 s at ff_cold, and the loop bench's 891 s at tt,
   755 s at ss_hot and 985 s at ff_cold.
