bias block testbench: thirteen 20 ua outputs into diode loads
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice

vdd vdd 0 {vdd}

* reference current from the ip input, kept off the block's own supply
vip ip 0 {vdd}
iref ip iref 20u

xbias iref ib_vco ib_ilfd ib_div1 ib_div2 ib_dummy ib_c2c ib_drvi ib_drvq ib_xori ib_xorq ib_cmp ib_cp ib_rot vdd 0 bias

* each output into a diode-connected nmos, as in the blocks
vm_vco ib_vco ld_vco 0
xld_vco ld_vco ld_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_ilfd ib_ilfd ld_ilfd 0
xld_ilfd ld_ilfd ld_ilfd 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_div1 ib_div1 ld_div1 0
xld_div1 ld_div1 ld_div1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_div2 ib_div2 ld_div2 0
xld_div2 ld_div2 ld_div2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_dummy ib_dummy ld_dummy 0
xld_dummy ld_dummy ld_dummy 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_c2c ib_c2c ld_c2c 0
xld_c2c ld_c2c ld_c2c 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_drvi ib_drvi ld_drvi 0
xld_drvi ld_drvi ld_drvi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_drvq ib_drvq ld_drvq 0
xld_drvq ld_drvq ld_drvq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_xori ib_xori ld_xori 0
xld_xori ld_xori ld_xori 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_xorq ib_xorq ld_xorq 0
xld_xorq ld_xorq ld_xorq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_cmp ib_cmp ld_cmp 0
xld_cmp ld_cmp ld_cmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_cp ib_cp ld_cp 0
xld_cp ld_cp ld_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vm_rot ib_rot ld_rot 0
xld_rot ld_rot ld_rot 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let ib = vector(13)
let ib[0] = i(vm_vco)*1e6
let ib[1] = i(vm_ilfd)*1e6
let ib[2] = i(vm_div1)*1e6
let ib[3] = i(vm_div2)*1e6
let ib[4] = i(vm_dummy)*1e6
let ib[5] = i(vm_c2c)*1e6
let ib[6] = i(vm_drvi)*1e6
let ib[7] = i(vm_drvq)*1e6
let ib[8] = i(vm_xori)*1e6
let ib[9] = i(vm_xorq)*1e6
let ib[10] = i(vm_cmp)*1e6
let ib[11] = i(vm_cp)*1e6
let ib[12] = i(vm_rot)*1e6
let ib_min_ua = vecmin(ib)
let ib_max_ua = vecmax(ib)
let ivdd_ma = -i(vdd)*1e3
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "ivdd_ma = $&ivdd_ma"
echo "vload_v = $&v(ld_vco)"
.endc
.end
