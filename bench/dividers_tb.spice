feedback divider chain, 2.4 ghz in, fb and clk75 out
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/cml_div2.spice
.include ../netlist/dummy_load.spice
.include ../netlist/cml2cmos.spice
.include ../netlist/tspc_div2.spice

.param vdd=1.8 fin=2.4g ain=0.35
.option method=trap

* supplies, one branch per block
vdd vdd 0 {vdd}
vsup_div1 vdd vdd_div1 0
vsup_div2 vdd vdd_div2 0
vsup_dummy vdd vdd_dummy 0
vsup_c2c vdd vdd_c2c 0
vsup_tspc vdd vdd_tspc 0
vsup_clk75 vdd vdd_clk75 0

* bias currents
iib_div1 vdd ib_div1 20u
iib_div2 vdd ib_div2 20u
iib_dummy vdd ib_dummy 20u
iib_c2c vdd ib_c2c 20u

* ccmilfd outputs, i and q, each side 100 ohm into its own load
vsrc_ip src_ip 0 sin({vdd} {ain} {fin} 0 0 0)
vsrc_in src_in 0 sin({vdd} {ain} {fin} 0 0 180)
vsrc_qp src_qp 0 sin({vdd} {ain} {fin} 0 0 -90)
vsrc_qn src_qn 0 sin({vdd} {ain} {fin} 0 0 90)
rsrc_ip src_ip i_p 100
rsrc_in src_in i_n 100
rsrc_qp src_qp q_p 100
rsrc_qn src_qn q_n 100
cilfd_ip i_p 0 40f
cilfd_in i_n 0 40f
cilfd_qp q_p 0 40f
cilfd_qn q_n 0 40f

* chain
xdiv1 i_p i_n d1_p d1_n ib_div1 vdd_div1 0 cml_div2
xdiv2 d1_p d1_n d2_p d2_n ib_div2 vdd_div2 0 cml_div2
xc2c d2_p d2_n c600 ib_c2c vdd_c2c 0 cml2cmos
xdiv4a c600 c300 c300b vdd_tspc 0 tspc_div2
xdiv4b c300 fb fbb vdd_tspc 0 tspc_div2
xdiv75 fb clk75 clk75b vdd_clk75 0 tspc_div2
xdummy q_p q_n ib_dummy vdd_dummy 0 dummy_load

* wires and loads
cw_d1_p d1_p 0 10f
cw_d1_n d1_n 0 10f
cw_d2_p d2_p 0 10f
cw_d2_n d2_n 0 10f
cw_c600 c600 0 5f
cw_c300 c300 0 5f
cload_fb fb 0 10f
cload_clk75 clk75 0 20f

* the latches would otherwise rest at their balanced point
.ic v(d1_p)=1.7 v(d1_n)=1.4 v(d2_p)=1.7 v(d2_n)=1.4

.tran 2p 32n 0 2p

.control
run
let vsup = vecmax(v(vdd))
let half = vsup/2
let low = vsup/10
let high = vsup*0.9

* input period from the source node
meas tran tin_a when v(i_p)=v(i_n) rise=10
meas tran tin_b when v(i_p)=v(i_n) rise=50
let tin = (tin_b - tin_a)/40

* feedback and logic clock periods
meas tran tfb1 when v(fb)=$&half rise=1 td=4n
meas tran tfb2 when v(fb)=$&half rise=2 td=4n
meas tran tfb3 when v(fb)=$&half rise=3 td=4n
meas tran tfb4 when v(fb)=$&half rise=4 td=4n
meas tran tck1 when v(clk75)=$&half rise=1 td=4n
meas tran tck2 when v(clk75)=$&half rise=2 td=4n

* whole input cycles in each feedback period
let cycles = vector(3)
let cycles[0] = floor((tfb2 - tfb1)/tin + 0.5)
let cycles[1] = floor((tfb3 - tfb2)/tin + 0.5)
let cycles[2] = floor((tfb4 - tfb3)/tin + 0.5)
let ratio = mean(cycles)
let ratio_min = vecmin(cycles)
let ratio_max = vecmax(cycles)
let fb_period_ns = (tfb4 - tfb1)/3*1e9
let clk75_period_ns = (tck2 - tck1)*1e9

* feedback edges into the pfd
meas tran tr_lo when v(fb)=$&low rise=2 td=4n
meas tran tr_hi when v(fb)=$&high rise=2 td=4n
meas tran tf_hi when v(fb)=$&high fall=2 td=4n
meas tran tf_lo when v(fb)=$&low fall=2 td=4n
let fb_rise_ps = (tr_hi - tr_lo)*1e12
let fb_fall_ps = (tf_lo - tf_hi)*1e12

* cml swings, differential peak
let vd1 = v(d1_p) - v(d1_n)
let vd2 = v(d2_p) - v(d2_n)
meas tran sw1 pp vd1 from=$&tfb1 to=$&tfb3
meas tran sw2 pp vd2 from=$&tfb1 to=$&tfb3
let swing1_v = sw1/2
let swing2_v = sw2/2

* latency, each stage timed from the last edge before its output edge
let tfb = tfb2
let td_c300 = tfb - 3.2n
meas tran tc300 when v(c300)=$&half rise=1 td=$&td_c300
let td_c600 = tc300 - 1.6n
meas tran tc600 when v(c600)=$&half rise=1 td=$&td_c600
let td_d2 = tc600 - 0.8n
meas tran td2 when v(d2_p)=v(d2_n) cross=1 td=$&td_d2
let td_d1 = td2 - 0.4n
meas tran td1 when v(d1_p)=v(d1_n) cross=1 td=$&td_d1
let td_in = td1 - 0.2n
meas tran tin0 when v(i_p)=v(i_n) cross=1 td=$&td_in
let delay_div1_ps = (td1 - tin0)*1e12
let delay_div2_ps = (td2 - td1)*1e12
let delay_c2c_ps = (tc600 - td2)*1e12
let delay_div4_ps = (tfb - tc600)*1e12
let delay_ns = (tfb - tin0)*1e9

* i and q loading, dummy against the divider
let vi = v(i_p) - v(i_n)
let vq = v(q_p) - v(q_n)
meas tran amp_i pp vi from=$&tfb1 to=$&tfb3
meas tran amp_q pp vq from=$&tfb1 to=$&tfb3
meas tran ti_src when v(src_ip)=v(src_in) rise=1 td=$&tfb1
meas tran ti_node when v(i_p)=v(i_n) rise=1 td=$&tfb1
meas tran tq_src when v(src_qp)=v(src_qn) rise=1 td=$&tfb1
meas tran tq_node when v(q_p)=v(q_n) rise=1 td=$&tfb1
let in_amp_i_v = amp_i/2
let in_amp_q_v = amp_q/2
let iq_skew_ps = ((tq_node - tq_src) - (ti_node - ti_src))*1e12
* first-order estimate from the rc delay, less the 40 ff of the ilfd side
let cin_i_ff = ((ti_node - ti_src)/100 - 40f)*1e15
let cin_q_ff = ((tq_node - tq_src)/100 - 40f)*1e15

* supply current per block over two feedback periods
meas tran i_div1 avg i(vsup_div1) from=$&tfb1 to=$&tfb3
meas tran i_div2 avg i(vsup_div2) from=$&tfb1 to=$&tfb3
meas tran i_dummy avg i(vsup_dummy) from=$&tfb1 to=$&tfb3
meas tran i_c2c avg i(vsup_c2c) from=$&tfb1 to=$&tfb3
meas tran i_tspc avg i(vsup_tspc) from=$&tfb1 to=$&tfb3
meas tran i_clk75 avg i(vsup_clk75) from=$&tfb1 to=$&tfb3
let idd_div1_ma = i_div1*1e3
let idd_div2_ma = i_div2*1e3
let idd_dummy_ma = i_dummy*1e3
let idd_c2c_ma = i_c2c*1e3
let idd_div4_ma = i_tspc*1e3
let idd_clk75_ma = i_clk75*1e3

print ratio ratio_min ratio_max fb_period_ns clk75_period_ns fb_rise_ps fb_fall_ps
print swing1_v swing2_v
print delay_div1_ps delay_div2_ps delay_c2c_ps delay_div4_ps delay_ns
print in_amp_i_v in_amp_q_v iq_skew_ps cin_i_ff cin_q_ff
print idd_div1_ma idd_div2_ma idd_dummy_ma idd_c2c_ma idd_div4_ma idd_clk75_ma
.endc
.end
