* rotation detector, cml flip-flops and a cml to cmos stage
* the first flip-flop is clocked by i and samples q inverted, and its twin is clocked by q and samples i,
* so i and q each drive one clock input and one data input. Both read high when i leads q.
.subckt rot_det i_p i_n q_p q_n rotation ib vdd vss

* bias
* the resistor lifts ib to about 1.13 v, which is the clock gate bias
xrvb ib nb vss sky130_fd_pr__res_high_po w=0.35 l=21.0
* 20 ua reference, lvt as the tails
xmref nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock inputs
* the data pairs sit on the clock pairs, so the clocks are ac-coupled and rebiased from ib
* 55 ff, about ten times the two clock gates behind it
xc1p i_p ck1_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc1n i_n ck1_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2p q_p ck2_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc2n q_n ck2_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 22 kohm, corner near 130 mhz
xr1p ib ck1_p vss sky130_fd_pr__res_high_po w=0.35 l=21.0
xr1n ib ck1_n vss sky130_fd_pr__res_high_po w=0.35 l=21.0
xr2p ib ck2_p vss sky130_fd_pr__res_high_po w=0.35 l=21.0
xr2n ib ck2_n vss sky130_fd_pr__res_high_po w=0.35 l=21.0
cw_ck1_p ck1_p vss 2f
cw_ck1_n ck1_n vss 2f
cw_ck2_p ck2_p vss 2f
cw_ck2_n ck2_n vss 2f

* first master, clocked by i, transparent while i is low
* 0.3 v swing at 50 ua
xrm1p vdd m1_p vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xrm1n vdd m1_n vss sky130_fd_pr__res_high_po w=0.35 l=6.2
* data at the tank common mode, dc-coupled, q inverted so that m1_p is high when i leads
xmd1p m1_n q_n cd1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd1n m1_p q_p cd1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* loop gain near 2 at 50 ua
xml1p m1_n m1_p cl1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml1n m1_p m1_n cl1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steers fully on 0.25 v a side
xmc1d cd1 ck1_n t1m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1l cl1 ck1_p t1m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 ua, 2.5 times the reference
xmt1m t1m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_m1_p m1_p vss 2f
cw_m1_n m1_n vss 2f

* second master, clocked by q, transparent while q is low
* as the first master, with i as data
xrm2p vdd m2_p vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xrm2n vdd m2_n vss sky130_fd_pr__res_high_po w=0.35 l=6.2
xmd2p m2_n i_p cd2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd2n m2_p i_n cd2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2p m2_n m2_p cl2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xml2n m2_p m2_n cl2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2d cd2 ck2_n t2m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2l cl2 ck2_p t2m vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2m t2m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_m2_p m2_p vss 2f
cw_m2_n m2_n vss 2f

* slaves, one on each master, sharing their loads
* both hold the same decision in steady state, so an edge only hands current between pairs that agree
* 0.4 v swing at the two slave currents
xrsp vdd o_p vss sky130_fd_pr__res_high_po w=0.35 l=3.1
xrsn vdd o_n vss sky130_fd_pr__res_high_po w=0.35 l=3.1
xms1p o_n m1_p cs1d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms1n o_p m1_n cs1d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk1p o_n o_p cs1l vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk1n o_p o_n cs1l vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc1s cs1d ck1_p t1s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc1k cs1l ck1_n t1s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt1s t1s nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xms2p o_n m2_p cs2d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xms2n o_p m2_n cs2d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2p o_n o_p cs2l vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2n o_p o_n cs2l vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2s cs2d ck2_p t2s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2k cs2l ck2_n t2s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt2s t2s nb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
cw_o_p o_p vss 3f
cw_o_n o_n vss 3f

* level shift
* the slave output sits within 0.3 v of vdd, too high for the pair below and its pmos mirror
xmfp vdd o_p f_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfn vdd o_n f_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10 ua each
xmsfp f_p nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsfn f_n nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* differential to single-ended
* small pair, its input never comes near balance in operation
xmap dd f_p ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xman a f_n ta vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt keeps the mirror in saturation at 1.71 v
xmld dd dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlo a dd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 ua, equal to the reference
xmta ta nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* averages what is left of the clock edges on the slave output
xcf a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cw_a a vss 2f

* output buffer
* minimum devices, the output is static and drives one synchroniser input
xmb1n ab a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb1p ab a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb2n rotation ab vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmb2p rotation ab vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_ab ab vss 1f

.ends rot_det
