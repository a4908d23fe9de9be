* lc vco
* the drawn core with its mirror reference, enable, varactor bias and bank drivers

.subckt vco vctrl band0 band1 band2 band3 vco_en tank_p tank_n ib vdd vss

xcore tank_p tank_n vctrl ib bias_hi bias_lo band0_on band1_on band2_on band3_on
+ band0_b band1_b band2_b band3_b vss vco_core

* mirror reference, 20 uA
* w = 2.2 against the tail's 280: with a 2 um reference the vco drew 3.16 mA at tt where 2.66 mA was planned, about
* 5% of it from the 28 um fingers' narrow-width shift and the rest with the oscillation
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.5 ad=0.638 as=0.638 pd=4.98 ps=4.98
xcdec_ib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* enable
* minimum inverter, static load only
xinv_n_en vco_en_b vco_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p_en vco_en_b vco_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* holds the mirror gate below 30 mV against the 20 uA reference while vco_en is low
xoff ib vco_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vco_en_b vco_en_b vss 2f

* varactor bias, also the cascode gate and the off level of the bank nodes
* divider for 1.28 V and 0.88 V, 9 uA
xrdiv_top vdd bias_hi vss sky130_fd_pr__res_high_po w=0.35 l=58.8
xrdiv_mid bias_hi bias_lo vss sky130_fd_pr__res_high_po w=0.35 l=44.7
xrdiv_bot bias_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100.2
* 10 pF each, so that the charge a vctrl step couples through the varactors moves the bias by 1.5 to 3% of the
* step instead of 7 to 13%. the divider then recovers it over 0.5 to 1.2 us, far below the loop's crossover, and
* the start-up drift of the free-running frequency falls about sevenfold
xcdec_hi bias_hi vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
xcdec_lo bias_lo vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
cw_bias_hi bias_hi vss 5f
cw_bias_lo bias_lo vss 5f

* bank drivers
* minimum inverters, static loads only. the off level of a bit drives the gates of its pull devices,
* whose channels carry the bank nodes' swing, so it is held by 50 fF against the coupled ripple
xinv_n0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n0 band0_on band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p0 band0_on band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_band0_on band0_on vss 3f
cw_band0_b band0_b vss 2f
xcdec_b0 band0_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xinv_n1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n1 band1_on band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p1 band1_on band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_band1_on band1_on vss 4f
cw_band1_b band1_b vss 2f
xcdec_b1 band1_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xinv_n2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n2 band2_on band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p2 band2_on band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_band2_on band2_on vss 6f
cw_band2_b band2_b vss 2f
xcdec_b2 band2_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xinv_n3 band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p3 band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n3 band3_on band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p3 band3_on band3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
cw_band3_on band3_on vss 10f
cw_band3_b band3_b vss 2f
xcdec_b3 band3_b vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends vco
