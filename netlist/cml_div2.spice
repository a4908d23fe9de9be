* cml master-slave divide-by-2
.subckt cml_div2 in_p in_n out_p out_n ib vdd vss

* bias
* the resistor lifts ib to about 1.1 v, which is the clock gate bias
xrvb ib nb vss sky130_fd_pr__res_high_po w=0.35 l=21.0
* 20 ua reference, same fingers as the tails
xmref nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock input
* the source sits at vdd, so the clock is ac-coupled and rebiased from ib
* 100 ff, about ten times the clock gates
xcin_p in_p ck_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcin_n in_n ck_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 15 kohm, so the coupling settles within 1.5 ns after start-up or a step in swing
xrck_p ib ck_p vss sky130_fd_pr__res_high_po w=0.35 l=14.0
xrck_n ib ck_n vss sky130_fd_pr__res_high_po w=0.35 l=14.0
* wire
cw_ck_p ck_p vss 4f
cw_ck_n ck_n vss 4f

* master latch, transparent on ck_p
* 3.6 kohm for about 0.43 v swing at 0.12 ma
xrm_p vdd m_p vss sky130_fd_pr__res_high_po w=1 l=10
xrm_n vdd m_n vss sky130_fd_pr__res_high_po w=1 l=10
* 17 ff, which puts the free-running output near 1.2 ghz at tt and so centres the input sensitivity on 2.4 ghz
xcm_p m_p vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcm_n m_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
* 30 ua/um when steered, enough gain to hold the state at 125 c
xmmd_p m_n out_n cs_md vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmd_n m_p out_p cs_md vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmml_p m_n m_p cs_ml vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmml_n m_p m_n cs_ml vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 15 ua/um at balance, so a 0.25 v clock still steers most of the tail
xmmc_p cs_md ck_p tail_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmmc_n cs_ml ck_n tail_m vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.12 ma, 6 times the reference
xmmt tail_m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
* wire
cw_m_p m_p vss 4f
cw_m_n m_n vss 4f

* slave latch, transparent on ck_n
* as the master
xrs_p vdd out_p vss sky130_fd_pr__res_high_po w=1 l=10
xrs_n vdd out_n vss sky130_fd_pr__res_high_po w=1 l=10
xcs_p out_p vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xcs_n out_n vss sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
xmsd_p out_n m_p cs_sd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsd_n out_p m_n cs_sd vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl_p out_n out_p cs_sl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsl_n out_p out_n cs_sl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc_n cs_sd ck_n tail_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsc_p cs_sl ck_p tail_s vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmst tail_s nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
.ends cml_div2
