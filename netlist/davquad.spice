* davquad top: every block as transistors, coils as pi models
.subckt davquad ref_in iref band0 band1 band2 band3 trim0 trim1 trim2 vco_en loop_open vpreset
+ out_en_i out_en_q outi_p outi_n outq_p outq_n fb c600 c300 clk75 quad_flag rotation vdd vss

* bias distribution
xbias iref ib_vco ib_ilfd ib_div1 ib_div2 ib_dummy ib_c2c ib_drvi ib_drvq ib_xori ib_xorq ib_cmp ib_cp ib_rot vdd vss bias

* reference, phase detector, pump and filter
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb loop_open up upb dn dnb vdd vss pfd
xcp up upb dn dnb vcp loop_open vpreset ib_cp vdd vss cp
xlpf vcp vctrl vss lpf

* oscillator
xvco vctrl band0 band1 band2 band3 vco_en tank_p tank_n ib_vco vdd vss vco
xcoil_vco tank_p tank_n vdd coil l=2.6n f0=4.8g csub=30f

* quadrature divider with its trim
xilfd tank_p tank_n i_p i_n q_p q_n ib_ilfd vdd vss ccmilfd
xcoil_i i_p i_n vdd coil l=20n f0=2.4g csub=40f
xcoil_q q_p q_n vdd coil l=20n f0=2.4g csub=40f
xtrim_i trim0 trim1 trim2 i_p i_n vdd vss ilfd_trim
xtrim_q trim0 trim1 trim2 q_p q_n vdd vss ilfd_trim

* feedback divider
xdiv1 i_p i_n d1_p d1_n ib_div1 vdd vss cml_div2
xdummy q_p q_n ib_dummy vdd vss dummy_load
xdiv2 d1_p d1_n d2_p d2_n ib_div2 vdd vss cml_div2
xc2c d2_p d2_n c600 ib_c2c vdd vss cml2cmos
xdiv4a c600 c300 c300b vdd vss tspc_div2
xdiv4b c300 fb fbb vdd vss tspc_div2
xdiv75 fb clk75 clk75b vdd vss tspc_div2

* output drivers
xdrv_i i_p i_n out_en_i outi_p outi_n ib_drvi vdd vss out_driver
xdrv_q q_p q_n out_en_q outq_p outq_n ib_drvq vdd vss out_driver

* quadrature monitor, ports swapped on the second detector
xxor_i i_p i_n q_p q_n xi_p xi_n ib_xori vdd vss xor_pd
xxor_q q_n q_p i_p i_n xq_p xq_n ib_xorq vdd vss xor_pd
xcmp xi_p xi_n xq_p xq_n quad_flag ib_cmp vdd vss quad_cmp
xrot i_p i_n q_p q_n rotation ib_rot vdd vss rot_det

* wire loads between blocks
cw_ref ref vss 10f
cw_fb fb vss 15f
cw_up up vss 4f
cw_upb upb vss 4f
cw_dn dn vss 4f
cw_dnb dnb vss 4f
cw_vcp vcp vss 10f
cw_vctrl vctrl vss 15f
cw_tank_p tank_p vss 15f
cw_tank_n tank_n vss 15f
cw_i_p i_p vss 20f
cw_i_n i_n vss 20f
cw_q_p q_p vss 20f
cw_q_n q_n vss 20f
cw_d1_p d1_p vss 5f
cw_d1_n d1_n vss 5f
cw_d2_p d2_p vss 5f
cw_d2_n d2_n vss 5f
cw_c600 c600 vss 5f
cw_c300 c300 vss 5f
cw_rotation rotation vss 5f
cw_clk75 clk75 vss 10f
cw_xi_p xi_p vss 5f
cw_xi_n xi_n vss 5f
cw_xq_p xq_p vss 5f
cw_xq_n xq_n vss 5f
cw_ib_vco ib_vco vss 10f
cw_ib_ilfd ib_ilfd vss 10f
cw_ib_div1 ib_div1 vss 10f
cw_ib_div2 ib_div2 vss 10f
cw_ib_dummy ib_dummy vss 10f
cw_ib_c2c ib_c2c vss 10f
cw_ib_drvi ib_drvi vss 10f
cw_ib_drvq ib_drvq vss 10f
cw_ib_xori ib_xori vss 10f
cw_ib_xorq ib_xorq vss 10f
cw_ib_cmp ib_cmp vss 10f
cw_ib_cp ib_cp vss 10f
cw_ib_rot ib_rot vss 10f
.ends davquad
