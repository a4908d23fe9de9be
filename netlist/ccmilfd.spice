* coupling current-mode injection-locked divide-by-2
* the structure follows Design of 24-GHz 0.8-V 1.51-mW Coupling Current-Mode Injection-Locked
* Frequency Divider With Wide Locking Range, Section III-B. Each core pair shares its source node
* with the coupling pair driven from the same tank, so one tail feeds both.

.subckt ccmilfd tank_p tank_n i_p i_n q_p q_n ib vdd vss

* bias
* 20 ua reference, l = 0.5 for mirror accuracy
* ib sits at one gate-source voltage, about 0.83 v, which leaves the feeding cascode its headroom at 1.71 v
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the mirror gate against the 4.8 ghz on the tails
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* injection gate bias, 0.7 of vdd, about 18 ua
xrjt vdd vj vss sky130_fd_pr__res_high_po w=0.35 l=31
xrjb vj vss vss sky130_fd_pr__res_high_po w=0.35 l=73
xcvj vj vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* core tails, 0.66 ma each, 33 times the reference
* the source nodes see only these drains, so the injected current goes into the pairs
xmti si ib vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=33 ad=19.14 as=19.14 pd=151.1 ps=151.1
xmtq sq ib vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=33 ad=19.14 as=19.14 pd=151.1 ps=151.1
cw_si si vss 5f
cw_sq sq vss 5f

* i core, tail si
* equal to the coupling pair, so each takes half the tail and the coupling adds 45 degrees
xm1 i_p i_n si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm2 i_n i_p si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* coupling into q, gates on i, tail si
xm5 q_p i_n si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm6 q_n i_p si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* q core, tail sq
xm3 q_p q_n sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm4 q_n q_p sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* coupling into i, gates on q inverted, tail sq
xm7 i_p q_p sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm8 i_n q_n sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* injection pair, tank_p toward si and tank_n toward sq
* the pair switches fully on 1 v differential, so its 4.8 ghz current barely depends on the vco swing
* and its dc current is the tail alone whether the vco runs or not
xmja dj_p gj_p tj vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xmjb dj_n gj_n tj vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
* 1.6 ma, 80 times the reference
xmtj tj ib vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=80 ad=46.4 as=46.4 pd=366.4 ps=366.4
* 100 ff against about 15 ff of gate
xcgp tank_p gj_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcgn tank_n gj_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 22 kohm, well above the gate reactance at 4.8 ghz
xrgp gj_p vj vss sky130_fd_pr__res_high_po w=0.35 l=21
xrgn gj_n vj vss sky130_fd_pr__res_high_po w=0.35 l=21
* own dc load, 750 ohm, several times the source node impedance and drop small enough to keep the pair
* saturated at 1.71 v
xrlp vdd dj_p vss sky130_fd_pr__res_high_po w=1 l=1.35
xrln vdd dj_n vss sky130_fd_pr__res_high_po w=1 l=1.35
* 400 ff, about 80 ohm at 4.8 ghz
xcsp dj_p si sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsn dj_n sq sky130_fd_pr__cap_mim_m3_1 w=14 l=14
cw_dj_p dj_p vss 5f
cw_dj_n dj_n vss 5f
cw_gj_p gj_p vss 3f
cw_gj_n gj_n vss 3f

* fixed tank capacitance
* gate oxide instead of mim, because the mim corners alone move the tank by about 6% either way
* while the oxide moves about 2% the other way. The channels share a node biased from the mirror
* gate, a virtual ground for the tank, which keeps the oxide under 1.8 v and the channel inverted.
* l = 1 keeps the q near 500. Capacitor loss lowers the gain of the forward rotation, which runs
* above the tank resonance, while the coil's series loss favours it.
xmcip0 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcin0 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqp0 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqn0 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcip1 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcin1 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqp1 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqn1 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcip2 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcin2 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqp2 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqn2 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcip3 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcin3 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqp3 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
xmcqn3 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=12.2 l=1 nf=2 ad=3.538 as=3.538 pd=25.56 ps=25.56
* 47 kohm, carries no dc current
xrsbi sbi ib vss sky130_fd_pr__res_high_po w=0.35 l=50
xrsbq sbq ib vss sky130_fd_pr__res_high_po w=0.35 l=50

* wire
cw_i_p i_p vss 10f
cw_i_n i_n vss 10f
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f

.ends ccmilfd
