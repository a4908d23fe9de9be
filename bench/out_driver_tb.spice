out_driver testbench, far-end swing, supply current and gated pulse widths
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/out_driver.spice
.param vdd=1.8
.option method=trap

vdd vdd 0 {vdd}
iib vdd ib 20u

* i clock from the ccmilfd tank, common mode at vdd
vip sp 0 dc {vdd} ac 1 sin({vdd} 0.35 2.4g 0 0 0)
vin sn 0 dc {vdd} ac 1 180 sin({vdd} 0.35 2.4g 0 0 180)
rsp sp mp 100
rsn sn mn 100
vmp mp in_p 0
vmn mn in_n 0

* enable toggles every 2 periods plus 1/7 period, so its edges walk over 7 clock phases
ven out_en 0 pulse({vdd} 0 5n 50p 50p 842.9p 1785.7p)

xdrv in_p in_n out_en out_p out_n ib vdd 0 out_driver

* far-end termination, pad and line
rterm out_p out_n 100
cpadp out_p 0 200f
cpadn out_n 0 200f

.control
ac lin 1 2.4g 2.4g
let cin_p_ff = 1e15*imag(i(vmp)/v(in_p))/(2*pi*2.4e9)
let cin_n_ff = 1e15*imag(i(vmn)/v(in_n))/(2*pi*2.4e9)
print cin_p_ff cin_n_ff

tran 2p 17.6n 0 2p
let vd = v(out_p)-v(out_n)
meas tran vdmax max vd from=3n to=5n
meas tran vdmin min vd from=3n to=5n
meas tran iavg avg i(vdd) from=3n to=5n
let swing_mvpp = 1000*(vdmax-vdmin)
let ivdd_ma = -1000*iavg
print swing_mvpp ivdd_ma

let period = 1/2.4e9
let tprev = 0
let pmin = 1
let k = 1
while k < 200
  meas tran tcross when vd=0 cross=$&k from=5n
  if tcross <= tprev
    break
  end
  if tprev > 0
    let width = tcross - tprev
    if width < pmin
      let pmin = width
    end
  end
  let tprev = tcross
  let k = k + 1
end
let min_pulse_pct = 100*pmin/period
print min_pulse_pct
.endc
.end
