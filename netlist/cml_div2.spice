* cml master-slave divide-by-2
.subckt cml_div2 in_p in_n out_p out_n ib vdd vss

* bias
* the resistor lifts ib to about 1.13 v, which is the clock gate bias
xrvb ib nb vss sky130_fd_pr__res_high_po w=0.35 l=21.0
* 20 ua reference, lvt to leave the tails 0.3 v of headroom
xmref nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock input
* the source sits at vdd, so the clock is ac-coupled and rebiased from ib
* 206 ff, about ten times the clock gates
xcin_p in_p ck_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcin_n in_n ck_n sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* 22 kohm, corner near 35 mhz
xrck_p ib ck_p vss sky130_fd_pr__res_high_po w=0.35 l=21.0
xrck_n ib ck_n vss sky130_fd_pr__res_high_po w=0.35 l=21.0
* wire
cw_ck_p ck_p vss 4f
cw_ck_n ck_n vss 4f

* master latch, transparent on ck_p
* 1.2 kohm for about 0.4 v swing at 0.3 ma
xrm_p vdd m_p vss sky130_fd_pr__res_high_po w=1 l=2.5
xrm_n vdd m_n vss sky130_fd_pr__res_high_po w=1 l=2.5
* 30 ua/um at balance, so the pair still switches on 0.35 v at 125 c
xmmd_p m_n out_n cs_md vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmmd_n m_p out_p cs_md vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* w=3 let the second divider lose its state at 125 c
xmml_p m_n m_p cs_ml vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmml_n m_p m_n cs_ml vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* steers fully on the 0.4 v clock from the first divider
xmmc_p cs_md ck_p tail_m vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmmc_n cs_ml ck_n tail_m vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 0.3 ma, 15 times the reference
xmmt tail_m nb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
* wire
cw_m_p m_p vss 4f
cw_m_n m_n vss 4f

* slave latch, transparent on ck_n
* 1.2 kohm for about 0.4 v swing at 0.3 ma
xrs_p vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.5
xrs_n vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.5
* 30 ua/um at balance, so the pair still switches on 0.35 v at 125 c
xmsd_p out_n m_p cs_sd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmsd_n out_p m_n cs_sd vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* w=3 let the second divider lose its state at 125 c
xmsl_p out_n out_p cs_sl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
xmsl_n out_p out_n cs_sl vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* steers fully on the 0.4 v clock from the first divider
xmsc_n cs_sd ck_n tail_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmsc_p cs_sl ck_p tail_s vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
* 0.3 ma, 15 times the reference
xmst tail_s nb vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.25 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
.ends cml_div2
