* vco core, the drawn cell
* cross-coupled nmos pair on a centre-tapped coil, cascoded mirror tail, coupled accumulation varactors and a
* four-bit switched mim bank

.subckt vco_core tank_p tank_n vctrl ib bias_hi bias_lo band0_on band1_on band2_on band3_on
+ band0_off band1_off band2_off band3_off vss

* core pair
* gm near 10 mS at 1.4 mA, start-up loop gain near 3.5
* 4 um fingers with the gates contacted at both ends, because the gates carry the tank swing
xcore_p tank_p tank_n tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xcore_n tank_n tank_p tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48

* tail
* 2.8 mA from the 20 uA reference, about 1.3 V peak at 4.8 GHz
* 28 um fingers, so the extracted netlist holds 10 devices rather than 140
xtail foot ib vss vss sky130_fd_pr__nfet_01v8 w=280 l=0.5 nf=10 ad=81.2 as=81.2 pd=565.8 ps=565.8
* cascode at bias_hi, seven 20 um fingers at minimum length: 140 um carries the 2.8 mA at about 0.88 V of
* gate-source, which sets the foot at 0.35 to 0.49 V over the corners. the pair's source rises to 1.1 V at tt and
* 1.2 V at ff_cold on the swing, so neither tail device sees more than about 0.75 V (vco bench waveforms, CI run
* of 92cc12e)
xcasc tail bias_hi foot vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=7 ad=40.6 as=40.6 pd=284.06 ps=284.06

* varactors
* each varactor is its own instance because the kit model puts a fixed body resistance in every
* device, and one wide device would have a q near 4. half the gates are biased 0.4 V above the
* other half to spread the gain over the window. the lower half has source and drain at vss, so no
* channel forms and the capacitance falls monotonically as vctrl rises. the upper half has them on
* vctrl, because its gate peaks near 2 V, and its trough stays far above vctrl less a threshold
* about 70 fF in accumulation each, six a side give a 450 MHz code range
* 3.5 um fingers contacted at both ends, no wider, because the gate poly sets the varactor q
xvarhi_p0 vctrl gatehi_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarhi_p1 vctrl gatehi_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarhi_p2 vctrl gatehi_p vctrl vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarhi_n0 vctrl gatehi_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarhi_n1 vctrl gatehi_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarhi_n2 vctrl gatehi_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarlo_p0 vss gatelo_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarlo_p1 vss gatelo_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarlo_p2 vss gatelo_p vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarlo_n0 vss gatelo_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarlo_n1 vss gatelo_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9
xvarlo_n2 vss gatelo_n vss vctrl sky130_fd_pr__pfet_01v8 w=17.5 l=0.5 nf=5 ad=5.075 as=5.075 pd=37.9 ps=37.9

* varactor coupling and bias
* 0.7 pF, three times the varactors behind it
xcchi_p tank_p gatehi_p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcchi_n tank_n gatehi_n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcclo_p tank_p gatelo_p sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
xcclo_n tank_n gatelo_n sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
* 10 kohm, far above the tank impedance, at 4% of the tank's q and a fifth of the noise voltage of 50 kohm
xrgatehi_p gatehi_p bias_hi vss sky130_fd_pr__res_high_po w=0.35 l=10.4
xrgatehi_n gatehi_n bias_hi vss sky130_fd_pr__res_high_po w=0.35 l=10.4
xrgatelo_p gatelo_p bias_lo vss sky130_fd_pr__res_high_po w=0.35 l=10.4
xrgatelo_n gatelo_n bias_lo vss sky130_fd_pr__res_high_po w=0.35 l=10.4

* bank bit 0
* 180 ohm on, branch q near 20, 4 um fingers in every bit
xsw0 bank0_p band0_on bank0_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 19 fF a side, steps of 36 to 56 MHz
xcbank0_p tank_p bank0_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcbank0_n tank_n bank0_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* drain bias, 0 V when on and bias_lo when off, long devices to stay far above the tank impedance
* an off drain swings nearly the tank's amplitude about bias_lo, so it stays above 0 V and below 1.95 V
xpull_dn0_p bank0_p band0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up0_p bank0_p band0_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn0_n bank0_n band0_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up0_n bank0_n band0_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 1
* 2 times bit 0
xsw1 bank1_p band1_on bank1_n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xcbank1_p tank_p bank1_p sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xcbank1_n tank_n bank1_n sky130_fd_pr__cap_mim_m3_1 w=4.24 l=4.24
xpull_dn1_p bank1_p band1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up1_p bank1_p band1_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn1_n bank1_n band1_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up1_n bank1_n band1_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 2
* 4 times bit 0
xsw2 bank2_p band2_on bank2_n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xcbank2_p tank_p bank2_p sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcbank2_n tank_n bank2_n sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xpull_dn2_p bank2_p band2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up2_p bank2_p band2_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn2_n bank2_n band2_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up2_n bank2_n band2_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bank bit 3
* 8 times bit 0
xsw3 bank3_p band3_on bank3_n vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xcbank3_p tank_p bank3_p sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49
xcbank3_n tank_n bank3_n sky130_fd_pr__cap_mim_m3_1 w=8.49 l=8.49
xpull_dn3_p bank3_p band3_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up3_p bank3_p band3_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_dn3_n bank3_n band3_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull_up3_n bank3_n band3_off bias_lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* fixed tank capacitance
* 223 fF a side, codes 7 and 8 straddle 4.80 GHz at vctrl 0.85 V with a 2.6 nH coil, the divider load and
* the drawn tank's extracted wiring
xcfix_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=11.35
xcfix_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=11.35
.ends vco_core
