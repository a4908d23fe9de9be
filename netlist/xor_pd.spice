.subckt xor_pd a_p a_n b_p b_n out_p out_n ib vdd vss

* bias reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* limiters
* at 0.5 v differential peak a bare gilbert cell does not switch fully, and its gain then follows the
* input swing, so each port first passes a limiter
* wide pairs at the tank common mode, steered fully by 0.15 v
xmlap la_n a_p ta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xmlan la_p a_n ta vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xmlbp lb_n b_p tb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
xmlbn lb_p b_n tb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=7.16 ps=7.16
* 0.12 ma tails, 6x reference
xmta ta ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtb tb ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* about 0.5 v swing
xrlap vdd la_p vss sky130_fd_pr__res_high_po w=1 l=10.5
xrlan vdd la_n vss sky130_fd_pr__res_high_po w=1 l=10.5
xrlbp vdd lb_p vss sky130_fd_pr__res_high_po w=1 l=10.5
xrlbn vdd lb_n vss sky130_fd_pr__res_high_po w=1 l=10.5
cw_la_p la_p vss 3f
cw_la_n la_n vss 3f
cw_lb_p lb_p vss 3f
cw_lb_n lb_n vss 3f

* lower pair bias, 1.05 v
xrb1 vdd vl vss sky130_fd_pr__res_high_po w=0.35 l=39.8
xrb2 vl vss vss sky130_fd_pr__res_high_po w=0.35 l=57.3
xcvl vl vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* port b coupling
* the upper quad takes port a at the limiter level, the lower pair needs 0.5 v less
* 60 ff against about 10 ff of gate
xcbp lb_p gbp sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xcbn lb_n gbn sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrbp gbp vl vss sky130_fd_pr__res_high_po w=0.35 l=28.4
xrbn gbn vl vss sky130_fd_pr__res_high_po w=0.35 l=28.4

* 0.15 ma tail, 7.5x reference
xmt tail ib vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
cw_tail tail vss 5f

* lower pair on port b
xmb1 c1 gbp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmb2 c2 gbn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
cw_c1 c1 vss 3f
cw_c2 c2 vss 3f

* upper quad on port a, output high when a and b agree
* half the lower width, each carries half the current
xma1 out_n la_p c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xma2 out_p la_n c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xma3 out_p la_p c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xma4 out_n la_n c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* about 0.7 v differential swing
xrlp vdd out_p vss sky130_fd_pr__res_high_po w=1 l=11.3
xrln vdd out_n vss sky130_fd_pr__res_high_po w=1 l=11.3

.ends xor_pd
