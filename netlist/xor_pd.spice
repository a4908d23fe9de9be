.subckt xor_pd a_p a_n b_p b_n out_p out_n ib vdd vss

* bias reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate bias, 1.5 v upper and 1.05 v lower
xrb1 vdd vh vss sky130_fd_pr__res_high_po w=0.35 l=15.8
xrb2 vh vl vss sky130_fd_pr__res_high_po w=0.35 l=24.0
xrb3 vl vss vss sky130_fd_pr__res_high_po w=0.35 l=57.3
xcvh vh vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcvl vl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* input coupling
* 60 ff against about 10 ff of gate
xcap a_p gap sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcan a_n gan sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcbp b_p gbp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcbn b_n gbn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrap gap vh vss sky130_fd_pr__res_high_po w=0.35 l=28.4
xran gan vh vss sky130_fd_pr__res_high_po w=0.35 l=28.4
xrbp gbp vl vss sky130_fd_pr__res_high_po w=0.35 l=28.4
xrbn gbn vl vss sky130_fd_pr__res_high_po w=0.35 l=28.4

* 0.5 ma tail, 24x reference
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
cw_tail tail vss 5f

* lower pair on port b
xmb1 c1 gbp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmb2 c2 gbn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
cw_c1 c1 vss 3f
cw_c2 c2 vss 3f

* upper quad on port a, output high when a and b agree
* half the lower width, each carries half the current
xma1 out_n gap c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xma2 out_p gan c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xma3 out_p gap c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xma4 out_n gan c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* 1.2 kohm loads, 0.6 v differential swing
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=1 l=2.55
xrln vdd out_n vss sky130_fd_pr__res_high_po w=1 l=2.55

.ends xor_pd
