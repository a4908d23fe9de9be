* bias distribution, 20 ua copies of the reference current

.subckt bias iref ib_vco ib_ilfd ib_div1 ib_div2 ib_dummy ib_c2c ib_drvi ib_drvq ib_xori ib_xorq ib_cmp ib_cp ib_rot vdd vss

* reference input, stacked diode
* the lvt cascode shares the gate of the standard-vt device, so the vt
* difference keeps the lower device in saturation without a bias branch
xmn_ref_s nrx iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ 20 ua near 0.73 v
xmn_ref_c iref iref nrx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ wide lvt cascode, low vgs
cw_iref iref vss 10f $ wire

* pmos reference, self-biased cascode
xmn_snk_s nsx iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ copy of the reference
xmn_snk_c pa iref nsx vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.25 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ copy of the reference
xr_ref pb pa vss sky130_fd_pr__res_high_po w=0.35 l=14 $ 15 kohm, 0.3 v between the pmos gates
xmp_ref_s ppx pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ long channel for matching
xmp_ref_c pb pa ppx vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ cascode
cw_pa pa vss 20f $ wire
cw_pb pb vss 20f $ wire

* pfet_01v8 has a threshold near 1.0 v, so the mirrors are lvt to keep the
* cascoded outputs above 1.1 v of compliance at 1.71 v

* outputs
xmp_vco_s px_vco pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as the reference
xmp_vco_c ib_vco pa px_vco vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as the reference
xmp_ilfd_s px_ilfd pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_ilfd_c ib_ilfd pa px_ilfd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_div1_s px_div1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_div1_c ib_div1 pa px_div1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_div2_s px_div2 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_div2_c ib_div2 pa px_div2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_dummy_s px_dummy pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_dummy_c ib_dummy pa px_dummy vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_c2c_s px_c2c pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_c2c_c ib_c2c pa px_c2c vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_drvi_s px_drvi pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_drvi_c ib_drvi pa px_drvi vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_drvq_s px_drvq pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_drvq_c ib_drvq pa px_drvq vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_xori_s px_xori pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_xori_c ib_xori pa px_xori vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_xorq_s px_xorq pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_xorq_c ib_xorq pa px_xorq vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_cmp_s px_cmp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_cmp_c ib_cmp pa px_cmp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_cp_s px_cp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_cp_c ib_cp pa px_cp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_rot_s px_rot pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmp_rot_c ib_rot pa px_rot vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

.ends bias
