.subckt vco vctrl band0 band1 band2 band3 vco_en tank_p tank_n ib vdd vss

* core and tail
* gm near 10 mS at 1.4 mA, start-up loop gain near 3.5
xcore_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xcore_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
* mirror reference, 20 uA
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 140:1 mirror, 2.8 mA for 1.3 V peak at 4.8 GHz
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=140 ad=81.2 as=81.2 pd=641.2 ps=641.2
xcdec_ib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_tail tail vss 5f

* enable
* minimum inverter, static load only
xinv_n_en vco_en_b vco_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p_en vco_en_b vco_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* holds the mirror gate below 30 mV against the 20 uA reference while vco_en is low
xoff ib vco_en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vco_en_b vco_en_b vss 2f

* varactors
* each varactor is its own instance because the kit model puts a fixed body resistance in every
* device, and one wide device would have a q near 4. source and drain sit at vss so no channel forms,
* and the capacitance falls monotonically as vctrl rises. half the gates are biased 0.4 V above the
* other half to spread the gain over the window.
* about 70 fF in accumulation each, six a side give a 450 MHz code range
xvarhi_p0 vss gatehi_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarhi_p1 vss gatehi_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarhi_p2 vss gatehi_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarhi_n0 vss gatehi_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarhi_n1 vss gatehi_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarhi_n2 vss gatehi_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarlo_p0 vss gatelo_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarlo_p1 vss gatelo_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarlo_p2 vss gatelo_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarlo_n0 vss gatelo_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarlo_n1 vss gatelo_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06
xvarlo_n2 vss gatelo_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=7 ad=5.075 as=5.075 pd=39.06 ps=39.06

* varactor coupling and bias
* 0.7 pF, three times the varactors behind it
xcchi_p tank_p gatehi_p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcchi_n tank_n gatehi_n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcclo_p tank_p gatelo_p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcclo_n tank_n gatelo_n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
* 50 kohm, far above the tank impedance
xrgatehi_p gatehi_p bias_hi vss sky130_fd_pr__res_high_po w=0.35 l=49.2
xrgatehi_n gatehi_n bias_hi vss sky130_fd_pr__res_high_po w=0.35 l=49.2
xrgatelo_p gatelo_p bias_lo vss sky130_fd_pr__res_high_po w=0.35 l=49.2
xrgatelo_n gatelo_n bias_lo vss sky130_fd_pr__res_high_po w=0.35 l=49.2
* divider for 1.28 V and 0.88 V, 9 uA
xrdiv_top vdd bias_hi vss sky130_fd_pr__res_high_po w=0.35 l=58.8
xrdiv_mid bias_hi bias_lo vss sky130_fd_pr__res_high_po w=0.35 l=44.7
xrdiv_bot bias_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100.2
xcdec_hi bias_hi vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcdec_lo bias_lo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_gatehi_p gatehi_p vss 2f
cw_gatehi_n gatehi_n vss 2f
cw_gatelo_p gatelo_p vss 2f
cw_gatelo_n gatelo_n vss 2f
cw_bias_hi bias_hi vss 5f
cw_bias_lo bias_lo vss 5f

* bank bit 0
* minimum inverters, static loads only
xinv_n0 band0_b band0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p0 band0_b band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n0 band0_on band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p0 band0_on band0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 180 ohm on, branch q near 20
xsw0 bank0_p band0_on bank0_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* 19 fF a side, steps of 36 to 56 MHz
xcbank0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbank0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* drain bias, 0 V when on and vdd when off, long devices to stay far above the tank impedance
xpull_dn0_p bank0_p band0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up0_p bank0_p band0_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn0_n bank0_n band0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up0_n bank0_n band0_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_band0_on band0_on vss 3f
cw_bank0_p bank0_p vss 2f
cw_bank0_n bank0_n vss 2f

* bank bit 1
xinv_n1 band1_b band1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p1 band1_b band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n1 band1_on band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p1 band1_on band1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 2 times bit 0
xsw1 bank1_p band1_on bank1_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xcbank1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcbank1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xpull_dn1_p bank1_p band1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up1_p bank1_p band1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn1_n bank1_n band1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up1_n bank1_n band1_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_band1_on band1_on vss 4f
cw_bank1_p bank1_p vss 2f
cw_bank1_n bank1_n vss 2f

* bank bit 2
xinv_n2 band2_b band2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p2 band2_b band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n2 band2_on band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p2 band2_on band2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 4 times bit 0
xsw2 bank2_p band2_on bank2_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xcbank2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbank2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xpull_dn2_p bank2_p band2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up2_p bank2_p band2_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn2_n bank2_n band2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up2_n bank2_n band2_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_band2_on band2_on vss 6f
cw_bank2_p bank2_p vss 2f
cw_bank2_n bank2_n vss 2f

* bank bit 3
xinv_n3 band3_b band3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xinv_p3 band3_b band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xbuf_n3 band3_on band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuf_p3 band3_on band3_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* 8 times bit 0
xsw3 bank3_p band3_on bank3_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xcbank3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49
xcbank3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49
xpull_dn3_p bank3_p band3_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up3_p bank3_p band3_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn3_n bank3_n band3_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up3_n bank3_n band3_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cw_band3_on band3_on vss 10f
cw_bank3_p bank3_p vss 2f
cw_bank3_n bank3_n vss 2f

* fixed tank capacitance
* 339 fF a side, codes 7 and 8 straddle 4.80 GHz at vctrl 0.85 V with a 2.6 nH coil and the divider load
xcfix_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82
xcfix_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=12.82 l=12.82
cw_tank_p tank_p vss 20f
cw_tank_n tank_n vss 20f
.ends vco
