* charge pump, 300 ua current steering with replica-biased dump node

.subckt cp up upb dn dnb vcp loop_open vpreset ib vdd vss

* nmos reference, stacked diode
* the lvt cascode shares the gate of the standard-vt source device, so the
* vt difference sets the source device's drain near 0.14 v without a bias branch
xmn_ref_s nrx ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit 20 ua, vdsat near 0.12 v
xmn_ref_c ib ib nrx vss sky130_fd_pr__nfet_01v8_lvt w=10.67 l=0.35 nf=2 ad=3.09 as=3.09 pd=22.5 ps=22.5 $ lvt cascode, l = 0.35 against drain-induced vt shift

* pmos reference, wide-swing cascode
* the cascode gate comes from its own quarter-size diode, so the drains of the
* source devices sit near 0.25 v below vdd and follow vt and temperature
xmn_snk_s nsx ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ two units, 40 ua halves the reference's share of the up current noise
xmn_snk_c pb ib nsx vss sky130_fd_pr__nfet_01v8_lvt w=21.33 l=0.35 nf=4 ad=6.19 as=6.19 pd=45.0 ps=45.0 $ two units
xmp_ref_s ppx pb vdd vdd sky130_fd_pr__pfet_01v8 w=48.4 l=0.5 nf=12 ad=14.04 as=14.04 pd=103.76 ps=103.76 $ two units of 20 ua
xmp_ref_c pb pa ppx vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ two wide unit cascodes for headroom at the top
xmn_cas_s ncx ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ unit copy of the reference
xmn_cas_c pa ib ncx vss sky130_fd_pr__nfet_01v8_lvt w=10.67 l=0.35 nf=2 ad=3.09 as=3.09 pd=22.5 ps=22.5 $ unit copy of the reference
xmp_cas pa pa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ a quarter of the unit source, about 0.25 v across each source device
cw_pa pa vss 5f $ wire
cw_pb pb vss 5f $ wire

* bias line decoupling against the kicks of the output devices' gate-drain
* capacitance at every switching edge
xc_ib ib vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
xc_pb pb vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf
xc_pa pa vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pf

* the pmos sources are standard vt, because at ff and 125 c the lvt threshold
* falls to 0.09 v and leaves the reference cascode no room below the source gate
* cascodes and switches stay lvt to keep vcp up to 1.3 v inside the compliance
* at 1.71 v

* down current
* the node between cascode and switches follows vcp through every pulse and
* gives the charge it takes to dump afterwards, so the switches are kept small
* and dump is held at vcp between pulses
xmn_dn_s ndx ib vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=30 ad=34.8 as=34.8 pd=257.4 ps=257.4 $ 15 units, 300 ua
xmn_dn_c ndn ib ndx vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=40 ad=46.4 as=46.4 pd=343.2 ps=343.2 $ 15 units
xmn_dn_out vcp dn ndn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ about 30 mv drop at ss
xmn_dn_dump dump dnb_slow ndn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ same as the output switch
* dnb leads dn, so at slow and cold corners the dump switch would open before
* the output switch conducts and ndn would refill from vcp
* the gate resistor keeps the dump switch closed a little longer
xr_dnb dnb dnb_slow vss sky130_fd_pr__res_high_po w=0.35 l=5.4 $ 6 kohm, about 0.2 ns with the switch gate
cw_ndn ndn vss 3f $ wire

* up current
xmp_up_s pux pb vdd vdd sky130_fd_pr__pfet_01v8 w=354 l=0.5 nf=89 ad=102.66 as=102.66 pd=759.62 ps=759.62 $ 7.3 reference widths, centres the up current on the spread of the down current over the window and the corners
xmp_up_c pup pa pux vdd sky130_fd_pr__pfet_01v8_lvt w=480 l=0.35 nf=120 ad=139.2 as=139.2 pd=1029.6 ps=1029.6 $ 15 units
xmp_up_out vcp upb pup vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ about 45 mv drop with vcp at 1.3 v and vdd at 1.71 v
xmp_up_dump dump up pup vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64 $ same as the output switch
cw_pup pup vss 3f $ wire

* dummy gates, so that up, upb, dn and dnb carry equal loads and the pfd
* outputs keep equal delays
xmn_up_dmy vss up vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ as a down switch
xmn_upb_dmy vss upb vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ as a down switch
xmp_dn_dmy vdd dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ matches an up switch, whose source sits below vdd
xmp_dnb_dmy vdd dnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=7 ad=8.12 as=8.12 pd=60.06 ps=60.06 $ matches an up switch, whose source sits below vdd

* loop open control
* the pfd holds up and dn low while the loop is open, so both currents stay
* on the dump node and the preset switch holds vcp without fighting the pump
xmn_inv1 close loop_open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control buffer
xmp_inv1 close loop_open vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ control buffer
xmn_inv2 open close vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ control buffer
xmp_inv2 open close vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ control buffer
cw_open open vss 5f $ wire
cw_close close vss 5f $ wire

* preset switch
xmn_pre vcp open vpreset vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 240 to 800 ohm with the pmos across the window
xmp_pre vcp close vpreset vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ covers the top of the window

* replica amplifier, dump node follows vcp
* nmos and pmos input pairs share the output so the follower covers 0.4 to 1.3 v
xmn_ota_ts ntx ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ 40 ua tail, dump recovers within a few ns after a long pulse
xmn_ota_tc ntail ib ntx vss sky130_fd_pr__nfet_01v8_lvt w=21.33 l=0.35 nf=4 ad=6.19 as=6.19 pd=45.0 ps=45.0 $ tail cascode
xmn_ota_a na vcp ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ input pair
xmn_ota_b dump dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ input pair
xmp_ota_la na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ mirror load
xmp_ota_lb dump na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ mirror load
xmp_ota_ts ptx pb vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=12 ad=13.92 as=13.92 pd=102.96 ps=102.96 $ 40 ua tail
xmp_ota_tc ptail pa ptx vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28 $ tail cascode
xmp_ota_a pna vcp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ input pair
xmp_ota_b dump dump ptail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ input pair
xmn_ota_la pna pna vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xmn_ota_lb dump pna vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror load
xc_dump dump vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf, a 1 ns single-sided pulse moves dump by 60 mv
cw_dump dump vss 10f $ wire

* preset divider
* 17 equal poly units keep the ratio at 8/17 of vdd at every corner, 0.85 v at
* 1.8 v, with a thevenin resistance near 3.9 kohm
xr_pre_t1 vdd pt1 vss sky130_fd_pr__res_high_po w=1.41 l=2.8 $ 0.92 kohm units
xr_pre_t2 pt1 pt2 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t3 pt2 pt3 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t4 pt3 pt4 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t5 pt4 pt5 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t6 pt5 pt6 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t7 pt6 pt7 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t8 pt7 pt8 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_t9 pt8 vpreset vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b1 vpreset pl1 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b2 pl1 pl2 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b3 pl2 pl3 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b4 pl3 pl4 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b5 pl4 pl5 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b6 pl5 pl6 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b7 pl6 pl7 vss sky130_fd_pr__res_high_po w=1.41 l=2.8
xr_pre_b8 pl7 vss vss sky130_fd_pr__res_high_po w=1.41 l=2.8
cw_vpreset vpreset vss 10f $ wire

.ends cp
