quadrature monitor testbench, flag against phase error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/xor_pd.spice
.include ../netlist/quad_cmp.spice
.param vdd=1.8
.option method=trap

vdd vdd 0 {vdd}
vddx1 vddx1 0 {vdd}
vddx2 vddx2 0 {vdd}
vddc vddc 0 {vdd}
iibx1 vddx1 ibx1 20u
iibx2 vddx2 ibx2 20u
iibc vddc ibc 20u

* i and q from the ccmilfd tanks, q lags i by 90 degrees plus the error
vip src_ip 0 dc {vdd} ac 1 sin({vdd} 0.35 2.4g 0 0 0)
vin src_in 0 dc {vdd} ac 1 180 sin({vdd} 0.35 2.4g 0 0 180)
vqp src_qp 0 sin({vdd} 0.35 2.4g 0 0 270)
vqn src_qn 0 sin({vdd} 0.35 2.4g 0 0 90)
rip src_ip mip 100
rin src_in min 100
rqp src_qp qp 100
rqn src_qn qn 100
vmip mip ip 0
vmin min in 0

* second detector takes q inverted on port a, so port skew cancels and i and q see equal loads
xpd1 ip in qp qn xi_p xi_n ibx1 vddx1 0 xor_pd
xpd2 qn qp ip in xq_p xq_n ibx2 vddx2 0 xor_pd
xcmp xi_p xi_n xq_p xq_n quad_flag ibc vddc 0 quad_cmp
cflag quad_flag 0 5f

.control
op
let supply_value = v(vdd)
set supply = "$&supply_value"

ac lin 1 2.4g 2.4g
let cin_p_ff = 1e15*imag(i(vmip)/v(ip))/(2*pi*2.4e9)
let cin_n_ff = 1e15*imag(i(vmin)/v(in))/(2*pi*2.4e9)
print cin_p_ff cin_n_ff

set errors = ( 0 5 -5 7 -7 )
set k = 1
foreach tag 0 p5 m5 p7 m7
  let phase_p = 270-($errors[$k])
  let phase_n = 90-($errors[$k])
  alter @vqp[sin] = [ $supply 0.35 2.4g 0 0 $&phase_p ]
  alter @vqn[sin] = [ $supply 0.35 2.4g 0 0 $&phase_n ]
  tran 2p 20n 0 2p
  let vs = v(xcmp.sa) - v(xcmp.sb)
  meas tran vsum avg vs from=19n to=20n
  meas tran vflag avg v(quad_flag) from=19n to=20n
  let avg_mv = 1000*vsum
  let flag = vflag gt 0.9
  echo avg_mv_$tag = $&avg_mv
  echo flag_$tag = $&flag
  let next = $k + 1
  set k = "$&next"
end

meas tran ix avg i(vddx1) from=17n to=20n
meas tran ic avg i(vddc) from=17n to=20n
let ixor_ma = -1000*ix
let icmp_ma = -1000*ic
print ixor_ma icmp_ma
.endc
.end
