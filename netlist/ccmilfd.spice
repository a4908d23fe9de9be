* coupling current-mode injection-locked divide-by-2
* the structure follows Design of 24-GHz 0.8-V 1.51-mW Coupling Current-Mode Injection-Locked
* Frequency Divider With Wide Locking Range, Section III-B. Each core pair shares its source node
* with the coupling pair driven from the same tank, so one tail feeds both mixers.

.subckt ccmilfd tank_p tank_n inj_en i_p i_n q_p q_n ib vdd vss

* i core, tail si
* 0.25 mA a device when balanced, gm near 2.5 mS against a 2 kohm tank
xm1 i_p i_n si vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm2 i_n i_p si vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* coupling into q, gates on i, tail si
* same as the core, equal currents give the 45 degree offset
xm5 q_p i_n si vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm6 q_n i_p si vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* q core, tail sq
* same as the i core
xm3 q_p q_n sq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm4 q_n q_p sq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* coupling into i, gates on q inverted, tail sq
* same as the core
xm7 i_p q_p sq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xm8 i_n q_n sq vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* source node dc path
* about 0.6 mA at 1 V, enough for free running with injection off and small enough to steal little injection
xmdi si si vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmdq sq sq vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* injection, tank_p into the i tail and tank_n into the q tail
* near class b from a 0.4 V gate swing, about 1.4 mA at 4.8 GHz into each tail
xmii si gi vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xmiq sq gq vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
* 100 fF, the gate keeps 80 % of the tank swing
xcci tank_p gi sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xccq tank_n gq sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 20 kohm, well above the gate reactance at 4.8 GHz
xrbi gi vbias vss sky130_fd_pr__res_high_po w=0.35 l=18
xrbq gq vbias vss sky130_fd_pr__res_high_po w=0.35 l=18

* injection bias and enable
* injection devices idle near 35 uA, so they conduct mostly on the tank peaks
xmref ib ib vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* passes the reference gate voltage only, no current
xmpass ib inj_en vbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clamps hold the injection gates low against the tank swing coupled through the mim
xmoffi gi inj_off vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoffq gq inj_off vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum inverter
xminvn inj_off inj_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xminvp inj_off inj_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* fixed tank capacitance
* sets code 4 near 2.40 GHz
xcfi i_p i_n sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75
xcfq q_p q_n sky130_fd_pr__cap_mim_m3_1 w=10.75 l=10.75

* locked-state tank offset
* the locking range sits above the free-running frequency, so this bank lowers the tank while
* injection is on to centre the range on the frequency that the trim search sets with injection off
xcoip i_p xoip sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcoin i_n xoin sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
* about 75 ohm on, q of the branch above 30
xsoi xoip inj_on xoin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xroip xoip inj_off vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xroin xoin inj_off vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xcoqp q_p xoqp sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xcoqn q_n xoqn sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
xsoq xoqp inj_on xoqn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xroqp xoqp inj_off vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xroqn xoqn inj_off vss sky130_fd_pr__res_high_po w=0.35 l=146.9
* minimum inverter
xmonn inj_on inj_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmonp inj_on inj_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire
cw_si si vss 5f
cw_sq sq vss 5f
cw_gi gi vss 3f
cw_gq gq vss 3f
cw_i_p i_p vss 10f
cw_i_n i_n vss 10f
cw_q_p q_p vss 10f
cw_q_n q_n vss 10f

.ends ccmilfd
