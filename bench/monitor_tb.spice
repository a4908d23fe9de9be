quadrature monitor testbench, flag against phase error and rotation in both directions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/xor_pd.spice
.include ../netlist/quad_cmp.spice
.include ../netlist/rot_det.spice
.option method=trap

* separate supplies give each block its own current
vdd vdd 0 {vdd}
vddx1 vddx1 0 {vdd}
vddx2 vddx2 0 {vdd}
vddc vddc 0 {vdd}
vddr vddr 0 {vdd}
iibx1 vddx1 ibx1 20u
iibx2 vddx2 ibx2 20u
iibc vddc ibc 20u
iibr vddr ibr 20u

* i and q at the smallest ccmilfd swing by default, 0.5 v differential peak about vdd
* q lags i by 90 degrees plus the error, or leads it with rotation = -1
.param swing=0.25 error=0 rotation=1
vip src_ip 0 sin({vdd} {swing} 2.4g 0 0 0)
vin src_in 0 sin({vdd} {swing} 2.4g 0 0 180)
vqp src_qp 0 sin({vdd} {swing} 2.4g 0 0 {180+90*rotation-error})
vqn src_qn 0 sin({vdd} {swing} 2.4g 0 0 {90*rotation-error})
rip src_ip ip 100
rin src_in in 100
rqp src_qp qp 100
rqn src_qn qn 100

* monitor blocks as in the top
xpd1 ip in qp qn xi_p xi_n ibx1 vddx1 0 xor_pd
xpd2 qn qp ip in xq_p xq_n ibx2 vddx2 0 xor_pd
xcmp xi_p xi_n xq_p xq_n quad_flag ibc vddc 0 quad_cmp
xrot ip in qp qn rotation ibr vddr 0 rot_det

* synchroniser inputs of the logic, about a minimum inverter each
xlfn flag_b quad_flag 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xlfp flag_b quad_flag vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
xlrn rotation_b rotation 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xlrp rotation_b rotation vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
cw_flag_b flag_b 0 1f
cw_rotation_b rotation_b 0 1f

.control
set wr_singlescale

* the flag and the rotation are sampled at 24 phases over the last period of each case
set errors = ( 0 5 -5 7 -7 0 )
set rotations = ( 1 1 1 1 1 -1 )
set k = 1
foreach tag p0 p5 m5 p7 m7 reverse
  alterparam error = $errors[$k]
  alterparam rotation = $rotations[$k]
  reset
  tran 4p 20n 0 4p
  let sum = v(xcmp.sa) - v(xcmp.sb)
  meas tran vsum_$tag avg sum from=19n to=20n
  meas tran vflag_$tag avg v(quad_flag) from=19n to=20n
  meas tran vrot_$tag avg v(rotation) from=19n to=20n
  wrdata case_{$tag}.txt v(quad_flag) v(rotation)
  let next = $k + 1
  set k = "$&next"
end

meas tran ixor1 avg i(vddx1) from=16n to=20n
meas tran ixor2 avg i(vddx2) from=16n to=20n
meas tran icmp avg i(vddc) from=16n to=20n
meas tran irot avg i(vddr) from=16n to=20n
let ixor1_ma = -1000*ixor1
let ixor2_ma = -1000*ixor2
let icmp_ma = -1000*icmp
let irot_ma = -1000*irot
print ixor1_ma ixor2_ma icmp_ma irot_ma
.endc
.end
