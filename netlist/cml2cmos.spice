* cml to cmos converter
.subckt cml2cmos in_p in_n out ib vdd vss

* bias
* the resistor lifts ib to about 1.13 v, which is the input gate bias
xrvb ib nb vss sky130_fd_pr__res_high_po w=0.35 l=21.0
* 20 ua reference
xmref nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input
* the cml common mode is too high for the pair and its mirror, so the input is ac-coupled
* 53 ff, over ten times the pair gate
xcin_p in_p g_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcin_n in_n g_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 50 kohm, corner near 60 mhz
xrg_p ib g_p vss sky130_fd_pr__res_high_po w=0.35 l=50.6
xrg_n ib g_n vss sky130_fd_pr__res_high_po w=0.35 l=50.6
* wire
cw_g_p g_p vss 2f
cw_g_n g_n vss 2f

* differential to single-ended
* 40 ua/um, switches fully on the 0.4 v input
xmin_p mir g_p tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmin_n amp g_n tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* minimum length keeps the mirror pole well above 600 mhz
xmld_d mir mir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmld_o amp mir vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 160 ua, 8 times the reference, slews amp at about 20 v/ns
xmtail tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* output buffer
* small, so it adds little to the amp node
xmb1n mid amp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb1p mid amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* drives the tspc clock and its wire, about 10 ff
xmb2n out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire
cw_amp amp vss 2f
cw_mid mid vss 2f
.ends cml2cmos
