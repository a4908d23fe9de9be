out_driver gate testbench: pulses while out_en moves at swept clock phases, far-end swing, supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/out_driver.spice
.option method=trap

* vdd comes from the corner
vdd vdd 0 {vdd}
iib vdd ib 20u

* i clock at the ccmilfd's smallest swing, 0.5 v differential peak
vip sp 0 dc {vdd-0.05} sin({vdd-0.05} 0.25 2.4g 0 0 0)
vin sn 0 dc {vdd-0.05} sin({vdd-0.05} 0.25 2.4g 0 0 180)
rsp sp in_p 100
rsn sn in_n 100

* enable from the logic, through a minimum inverter
* gated until 3.9 ns, ungated until 7.9 ns, then toggled every 4 1/32 clock periods,
* so that 16 rising and 16 falling edges step through the clock period in 1/16 steps
.param clock_period=416.6667p
.param hold=4.03125
vhold ctl_hold 0 pulse({vdd} 0 3.9n 100p 100p 1 2)
vsweep ctl ctl_hold pulse(0 {vdd} 7.9n 100p 100p {hold*clock_period-100p} {2*hold*clock_period})
xinvn out_en ctl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xinvp out_en ctl vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
cw_out_en out_en 0 20f

xdut in_p in_n out_en out_p out_n ib vdd 0 out_driver

* far-end termination and pads
rterm out_p out_n 100
cpadp out_p 0 200f
cpadn out_n 0 200f

.control
set wr_singlescale
tran 2p 63n 0 2p
let vd = v(out_p)-v(out_n)
let vi = v(in_p)-v(in_n)
let supply = -i(vdd)
wrdata gate.txt vd vi v(out_en) supply
.endc
.end
