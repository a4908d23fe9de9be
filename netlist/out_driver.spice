.subckt out_driver in_p in_n out_en out_p out_n ib vdd vss

* bias reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.2 v gate bias for the input pair
xrbt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=35.8
xrbb1 vb vbm vss sky130_fd_pr__res_high_po w=0.35 l=35.8
xrbb2 vbm vss vss sky130_fd_pr__res_high_po w=0.35 l=35.8
* quiets vb against input feedthrough
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input coupling
* 100 ff against about 10 ff of gate
xcinp in_p gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn in_n gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 150 kohm, corner near 10 mhz
xrgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xrgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=146.9

* input stage, always biased
* 0.6 ma tail, 30x reference
xmti si ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
* small pair keeps the tank load low
xmip xn gp si vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmin xp gn si vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* about 1.3 kohm, 0.5 v swing per side
xrlp vdd xp vss sky130_fd_pr__res_high_po w=1 l=2.8
xrln vdd xn vss sky130_fd_pr__res_high_po w=1 l=2.8
cw_xp xp vss 5f
cw_xn xn vss 5f

* output stage
* wide pair for full steering at ss and 125 c
xmop out_n xp so vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xmon out_p xn so vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
* 200 ohm loads
xrop vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xron vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.25
* tail and parking switches, about 0.1 v drop at 4.1 ma
* gated, the tail current is parked on out_n
xmen so en tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xmpk out_n enb tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=8 ad=6.96 as=6.96 pd=52.64 ps=52.64
* holds so near its working level while gated, to limit the dip when the pair takes the current back
xmbl so vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.1 ma tail ungated at tt, 180x reference
* the mirror gives 8% less at ff and 125 c, where the fast poly loads also lower the swing, so the ratio
* is set for 300 mv there
xmto tail ib vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88
cw_so so vss 10f
cw_tail tail vss 10f

* clock recovery from in_n
* the switches move 300 to 350 ps after the rising edge of in_n, in the next
* half-period, while the pair already steers to out_n
xck in_n ka sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrk ka kb vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
* self-biased, about 36 ua standing current
xmk1n kb ka vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmk1p kb ka vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk2n kc kb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2p kc kb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmk3n kd kc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk3p kd kc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* fanout 4 into both flip-flops
xmk4n clk kd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmk4p clk kd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_clk clk vss 5f
* centres the switch timing between the ss and ff limits
xcdly clk vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1

* matching load on in_p
xckd in_p ke sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xrkd ke keb vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
xmkdn keb ke vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmkdp keb ke vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_keb keb vss 3f

* enable input
xmd0n d0 out_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd0p d0 out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* synchroniser on the falling clock edge
* both retiming flip-flops must see one enable, settled half a period before they sample it,
* or an edge near the clock can move the two switches a cycle apart
xmcf1p cf1 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf2p cx kd cf1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf1n cx d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcf3p cy kd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf2n cy cx cf2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf3n cf2 kd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf4p q0 cy vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf4n q0 kd cf3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcf5n cf3 cy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* both retiming flip-flops sample the synchronised enable
xmd1n d1 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd1p d1 q0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* retiming flip-flops, true single-phase, rising edge
* one per switch so that both switches see the same delay
* 2 um input pull-ups, because the enable arrives late in the clock-low phase and must still
* set up at ss and -40 c
xmaf1p af1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaf2p ax clk af1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaf1n ax d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmaf3p ay clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaf2n ay ax af2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaf3n af2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaf4p qa ay vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaf4n qa clk af3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaf5n af3 ay vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second flip-flop, same sizes as the first, for the tail switch
xmbf1p bf1 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbf2p bx clk bf1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbf1n bx d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbf3p by clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbf2n by bx bf2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbf3n bf2 clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbf4p qb by vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbf4n qb clk bf3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbf5n bf3 by vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switch drivers
* about 80 ff of switch gate on en and 40 ff on enb
* sized so that the closing switch moves first in both directions
xmenbn enb qa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmenbp enb qa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmenn en qb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmenp en qb vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_en en vss 5f
cw_enb enb vss 5f

.ends out_driver
