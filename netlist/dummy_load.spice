* clock-input replica of cml_div2, loads the q output like the i divider
.subckt dummy_load q_p q_n ib vdd vss

* bias, as in cml_div2
* the resistor lifts ib to about 1.1 v, which is the clock gate bias
xrvb ib nb vss sky130_fd_pr__res_high_po w=0.35 l=21.0
* 20 ua reference
xmref nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock input, as in cml_div2
* 100 ff
xcin_p q_p ck_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcin_n q_n ck_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 15 kohm
xrck_p ib ck_p vss sky130_fd_pr__res_high_po w=0.35 l=14.0
xrck_n ib ck_n vss sky130_fd_pr__res_high_po w=0.35 l=14.0
* wire
cw_ck_p ck_p vss 4f
cw_ck_n ck_n vss 4f

* clock pairs and tails
* the four clock devices of cml_div2
xmmc_p cs_md ck_p tail_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmc_n cs_ml ck_n tail_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc_n cs_sd ck_n tail_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc_p cs_sl ck_p tail_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.12 ma each, as in cml_div2
xmmt tail_m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
xmst tail_s nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48

* latch stand-ins
* one device for the two pair devices on each clock drain, which keeps the clock devices at their
* divider bias, so their gate capacitance through the swing matches the divider's
xmrmd vdd vdd cs_md vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmrml vdd vdd cs_ml vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmrsd vdd vdd cs_sd vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xmrsl vdd vdd cs_sl vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
.ends dummy_load
