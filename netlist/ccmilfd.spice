* coupling current-mode injection-locked divide-by-2
* the drawn core with its bias, injection loads and fixed tank capacitance

.subckt ccmilfd tank_p tank_n i_p i_n q_p q_n ib vdd vss

xcore tank_p tank_n gj_p gj_n dj_p dj_n i_p i_n q_p q_n ib vss ccmilfd_core

* bias
* holds the mirror gate against the 4.8 ghz on the tails
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* injection gate bias at 0.7 of vdd and tank capacitor channel bias at 0.3 of vdd, one divider of about 18 ua
xrjt vdd vj vss sky130_fd_pr__res_high_po w=0.35 l=31
xrjm vj vsb vss sky130_fd_pr__res_high_po w=0.35 l=42
xrjb vsb vss vss sky130_fd_pr__res_high_po w=0.35 l=31
xcvj vj vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* holds the channel bias against the second harmonic of both tanks, as the mirror gate did
xcvsb vsb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* injection gate feed and loads
* 22 kohm, well above the gate reactance at 4.8 ghz
xrgp gj_p vj vss sky130_fd_pr__res_high_po w=0.35 l=21
xrgn gj_n vj vss sky130_fd_pr__res_high_po w=0.35 l=21
* own dc load, 750 ohm, several times the source node impedance and drop small enough to keep the pair
* saturated at 1.71 v
xrlp vdd dj_p vss sky130_fd_pr__res_high_po w=1 l=1.35
xrln vdd dj_n vss sky130_fd_pr__res_high_po w=1 l=1.35

* fixed tank capacitance
* gate oxide instead of mim, because the mim corners alone move the tank by about 6% either way
* while the oxide moves about 2% the other way. The channels share a node, a virtual ground for the
* tank, held at 0.3 of vdd, so the gates stay on the flat part of the c-v curve over the whole swing
* and under 1.95 v at 1.89 v. Biased from the mirror gate they neared the lvt threshold at ss and
* -40 c, and the swing then moved the tank.
* l = 1 keeps the q near 500. Capacitor loss lowers the gain of the forward rotation, which runs
* above the tank resonance, while the coil's series loss favours it. w = 10.7 centres the trim range
* with the drawn core's wiring and the top's wires to the loads on the tank.
xmcip0 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcin0 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqp0 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqn0 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcip1 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcin1 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqp1 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqn1 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcip2 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcin2 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqp2 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqn2 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcip3 sbi i_p sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcin3 sbi i_n sbi vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqp3 sbq q_p sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
xmcqn3 sbq q_n sbq vss sky130_fd_pr__nfet_01v8_lvt w=10.7 l=1 nf=2 ad=3.103 as=3.103 pd=22.56 ps=22.56
* 47 kohm, carries no dc current
xrsbi sbi vsb vss sky130_fd_pr__res_high_po w=0.35 l=50
xrsbq sbq vsb vss sky130_fd_pr__res_high_po w=0.35 l=50

* wire
* the runs from the core to the resistors, the fixed capacitors and the coils
cw_dj_p dj_p vss 3f
cw_dj_n dj_n vss 3f
cw_gj_p gj_p vss 2f
cw_gj_n gj_n vss 2f
cw_i_p i_p vss 10f
cw_i_n i_n vss 10f
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f

.ends ccmilfd
