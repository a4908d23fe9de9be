.subckt quad_cmp xi_p xi_n xq_p xq_n quad_flag ib vdd vss

* bias reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* averaging
* sa minus sb is half the difference of the two detector outputs
* 25 kohm into about 100 ff a side, about 1.5 ns
xr1 xq_p sa vss sky130_fd_pr__res_high_po w=0.35 l=24.0
xr2 xi_n sa vss sky130_fd_pr__res_high_po w=0.35 l=24.0
xr3 xq_n sb vss sky130_fd_pr__res_high_po w=0.35 l=24.0
xr4 xi_p sb vss sky130_fd_pr__res_high_po w=0.35 l=24.0
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsb sb vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcd sa sb sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5

* thresholds
* sa and sb raised by about 0.1 of their drop from vdd, which is half the detector swing,
* so the trip point follows the detector tail current and load
* the fraction puts the trip at 6 degrees for the smallest ccmilfd swing, where the detectors do not limit
xrta sa sat vss sky130_fd_pr__res_high_po w=0.35 l=43.2
xrtb1 sat st1 vss sky130_fd_pr__res_high_po w=0.35 l=149
xrtb2 st1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=149
xrua sb sbt vss sky130_fd_pr__res_high_po w=0.35 l=43.2
xrub1 sbt su1 vss sky130_fd_pr__res_high_po w=0.35 l=149
xrub2 su1 vdd vss sky130_fd_pr__res_high_po w=0.35 l=149

* comparator for sa above sbt
* 20 ua tail
xmtp tp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1 dp sa tp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmp2 op sbt tp vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* low threshold keeps the pair out of triode at 1.5 v input
xmp3 dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4 op dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* second stage, low when tripped
xmp5 fp op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 ua, equal to the branch current, so the second stage switches at balance
xmp6 fp ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* comparator for sb above sat
xmtm tm ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm1 dm sb tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmm2 om sat tm vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmm3 dm dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm4 om dm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm5 fm om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmm6 fm ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flag when either comparator trips
xmo1p quad_flag fp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2p quad_flag fm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1n quad_flag fp fn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo2n fn fm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_fp fp vss 2f
cw_fm fm vss 2f

.ends quad_cmp
