* ccmilfd with every load of i and q, included by bench/quad.py below the corner's models and cells
* bench/quad.py adds the trim level sources (trim0_level to trim2_level), the run and its amplitude

* the ccmilfd has its own supply, so i(vddl) is the block alone
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
iil vddl ib_ilfd 20u
iid1 vdd ib_div1 20u
iid2 vdd ib_div2 20u
iidm vdd ib_dummy 20u
iidi vdd ib_drvi 20u
iidq vdd ib_drvq 20u
iixi vdd ib_xori 20u
iixq vdd ib_xorq 20u
iic vdd ib_cmp 20u
iir vdd ib_rot 20u

* vco tank through 150 ohm, at its smallest swing in the locked run and stopped in the sweep
vtp tank_p_src 0 sin({vdd} {amplitude} 4.8g 0 0 0)
vtn tank_n_src 0 sin({vdd} {amplitude} 4.8g 0 0 180)
rtp tank_p_src tank_p 150
rtn tank_n_src tank_n 150

* trim code, the same on both tanks, from logic levels through 1 kohm
rt0 trim0_level trim0 1k
rt1 trim1_level trim1 1k
rt2 trim2_level trim2 1k

* divider with its tanks
x1 tank_p tank_n i_p i_n q_p q_n ib_ilfd vddl 0 ccmilfd
xtrimi trim0 trim1 trim2 i_p i_n vddl 0 ilfd_trim
xtrimq trim0 trim1 trim2 q_p q_n vddl 0 ilfd_trim
xcoili i_p i_n vddl coil l=20n f0=2.4g csub=40f
xcoilq q_p q_n vddl coil l=20n f0=2.4g csub=40f
* the top's wire estimate out to the loads
cw_i_p i_p 0 20f
cw_i_n i_n 0 20f
cw_q_p q_p 0 20f
cw_q_n q_n 0 20f

* loads of i and q as in the top
xdiv1 i_p i_n d1_p d1_n ib_div1 vdd 0 cml_div2
xdiv2 d1_p d1_n d2_p d2_n ib_div2 vdd 0 cml_div2
xdummy q_p q_n ib_dummy vdd 0 dummy_load
xdrvi i_p i_n vdd outi_p outi_n ib_drvi vdd 0 out_driver
xdrvq q_p q_n vdd outq_p outq_n ib_drvq vdd 0 out_driver
xxor_i i_p i_n q_p q_n xi_p xi_n ib_xori vdd 0 xor_pd
xxor_q q_n q_p i_p i_n xq_p xq_n ib_xorq vdd 0 xor_pd
xcmp xi_p xi_n xq_p xq_n quad_flag ib_cmp vdd 0 quad_cmp
xrot i_p i_n q_p q_n rotation ib_rot vdd 0 rot_det

* far-end terminations and the second divider's wire
rfi outi_p outi_n 100
rfq outq_p outq_n 100
cw_d2_p d2_p 0 5f
cw_d2_n d2_n 0 5f
cw_quad_flag quad_flag 0 2f
cw_rotation rotation 0 2f

* klu factors this circuit about a quarter faster than sparse, but the device models take three quarters of the run
.option method=trap klu
