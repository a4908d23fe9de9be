* davquad with the behavioural oscillator chain behind the transistor bias, reference buffer, pfd, pump and filter
.subckt davquad_behavioural ref_in iref band0 band1 band2 band3 trim0 trim1 trim2 vco_en loop_open vpreset
+ out_en_i out_en_q outi_p outi_n outq_p outq_n fb c600 c300 clk75 quad_flag rotation vdd vss
+ vlock=0.85 k0=0 k1=5e8 k2=0 k3=0 vlow=0.4 vhigh=1.3 gate_share=0.15 gate_tau=12n bias_share=0.01 bias_tau=500n
+ cfast=0.5p cslow=0.1p tau=45n delay=0 slope=0 edge=50p rout=100

* bias, reference, phase detector, pump and filter as in the top
xbias iref ib_vco ib_ilfd ib_div1 ib_div2 ib_dummy ib_c2c ib_drvi ib_drvq ib_xori ib_xorq ib_cmp ib_cp ib_rot vdd vss bias
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb loop_open up upb dn dnb vdd vss pfd
xcp up upb dn dnb vcp loop_open vpreset ib_cp vdd vss cp
xlpf vcp vctrl vss lpf

* vco, ccmilfd and divider chain fitted at the corner
xchain vctrl fb vdd vss oscillator_chain vlock={vlock} k0={k0} k1={k1} k2={k2} k3={k3} vlow={vlow} vhigh={vhigh}
+ gate_share={gate_share} gate_tau={gate_tau} bias_share={bias_share} bias_tau={bias_tau} cfast={cfast}
+ cslow={cslow} tau={tau} delay={delay} slope={slope} edge={edge} rout={rout}

* the last divider stage as on fb in the top
xdiv75 fb clk75 clk75b vdd vss tspc_div2

* the replaced blocks' mirror inputs, about 0.7 v at 20 ua
rload_vco ib_vco vss 35k
rload_ilfd ib_ilfd vss 35k
rload_div1 ib_div1 vss 35k
rload_div2 ib_div2 vss 35k
rload_dummy ib_dummy vss 35k
rload_c2c ib_c2c vss 35k
rload_drvi ib_drvi vss 35k
rload_drvq ib_drvq vss 35k
rload_xori ib_xori vss 35k
rload_xorq ib_xorq vss 35k
rload_cmp ib_cmp vss 35k
rload_rot ib_rot vss 35k

* outputs of the replaced blocks held idle
rc600 c600 vss 1meg
rc300 c300 vss 1meg
rrotation rotation vss 1meg
rflag quad_flag vss 1meg
rout_ip outi_p vdd 50
rout_in outi_n vdd 50
rout_qp outq_p vdd 50
rout_qn outq_n vdd 50

* wire loads as in the top
cw_ref ref vss 10f
cw_fb fb vss 15f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vcp vcp vss 10f
cw_vctrl vctrl vss 15f
cw_clk75 clk75 vss 10f
cw_ib_cp ib_cp vss 10f
.ends davquad_behavioural
