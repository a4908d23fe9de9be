* reference input buffer

.subckt refbuf ref_in ref vdd vss

* the pad edge is slow, so the first stage is kept small to limit its
* crowbar current and the later stages restore the edge
xmp_1 r1 ref_in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load
xmn_1 r1 ref_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input load
xmp_2 r2 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper x2
xmn_2 r2 r1 vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ taper x2
xmp_3 r3 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ taper x2.5
xmn_3 r3 r2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper x2.5
xmp_4 ref r3 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 50 ps edges into about 50 ff
xmn_4 ref r3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 50 ps edges into about 50 ff
cw_r1 r1 vss 2f $ wire
cw_r2 r2 vss 2f $ wire
cw_r3 r3 vss 3f $ wire

.ends refbuf
