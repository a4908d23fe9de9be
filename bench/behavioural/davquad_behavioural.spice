* davquad with a behavioural oscillator chain behind transistor pfd, pump and filter
.subckt davquad_behavioural ref_in iref band0 band1 band2 band3 trim0 trim1 trim2 vco_en loop_open vpreset
+ out_en_i out_en_q outi_p outi_n outq_p outq_n fb c600 c300 clk75 quad_flag rotation vdd vss
xbias iref ib_vco ib_ilfd ib_div1 ib_div2 ib_dummy ib_c2c ib_drvi ib_drvq ib_xori ib_xorq ib_cmp ib_cp ib_rot vdd vss bias
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb loop_open up upb dn dnb vdd vss pfd
xcp up upb dn dnb vcp loop_open vpreset ib_cp vdd vss cp
xlpf vcp vctrl vss lpf
xchain vctrl tank_p tank_n fb vdd vss oscillator_chain
cw_fb fb vss 15f
cw_vctrl vctrl vss 15f
rbias_sink_vco ib_vco vss 40k
rbias_sink_ilfd ib_ilfd vss 40k
rbias_sink_div1 ib_div1 vss 40k
rbias_sink_div2 ib_div2 vss 40k
rbias_sink_dummy ib_dummy vss 40k
rbias_sink_c2c ib_c2c vss 40k
rbias_sink_drvi ib_drvi vss 40k
rbias_sink_drvq ib_drvq vss 40k
rbias_sink_xori ib_xori vss 40k
rbias_sink_xorq ib_xorq vss 40k
rbias_sink_cmp ib_cmp vss 40k
rbias_sink_rot ib_rot vss 40k
rclk75 clk75 vss 1meg
rc600 c600 vss 1meg
rc300 c300 vss 1meg
rrotation rotation vss 1meg
rflag quad_flag vss 1meg
rout_ip outi_p vdd 50
rout_in outi_n vdd 50
rout_qp outq_p vdd 50
rout_qn outq_n vdd 50
.ends davquad_behavioural
