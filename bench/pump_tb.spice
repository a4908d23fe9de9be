pump testbench: reference buffer, pfd, charge pump and loop filter
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice
.include ../netlist/refbuf.spice
.include ../netlist/pfd.spice
.include ../netlist/cp.spice
.include ../netlist/lpf.spice

.param vdd=1.8
.param period=6.6667n
vdd vdd 0 {vdd}
rhalf1 vdd vhalf 10k
rhalf2 vhalf 0 10k

* bias from the ip reference current
vip ip 0 {vdd}
iref ip iref 20u
xbias iref ib_vco ib_ilfd ib_div1 ib_div2 ib_dummy ib_c2c ib_drvi ib_drvq ib_xori ib_xorq ib_cmp ib_cp vdd 0 bias

* reference from the pad, slow edges
vrefin refsrc 0 pulse(0 {vdd} 1n 0.5n 0.5n {period/2-0.5n} {period})
rrefin refsrc ref_pad 100
cpad ref_pad 0 0.3p
xrefa ref_pad refa vdd 0 refbuf
xrefb ref_pad refb vdd 0 refbuf

* feedback with sharp cmos edges, as from the divider
* the control block sets its delay so that fb lines up with ref at the pfd
vfba fbsrca 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rfba fbsrca fbpa 100
xfba_1 fbna fbpa vdd 0 fbdrv
xfba_2 fba fbna vdd 0 fbdrv
vfbb fbsrcb 0 pulse(0 {vdd} 1n 50p 50p {period/2-50p} {period})
rfbb fbsrcb fbpb 100
xfbb_1 fbnb fbpb vdd 0 fbdrv
xfbb_2 fbb fbnb vdd 0 fbdrv

.subckt fbdrv out in vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
.ends fbdrv

* loop open for the first 10 ns, vcp preset to mid-window
.param vpre=0.85
vpre vpreset 0 {vpre}
vopen loop_open 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)

* chain a, fb aligned with ref, pfd and pump on a separate supply
vdda vdda 0 {vdd}
xpfda refa fba upa upba dna dnba vdda 0 pfd
xcpa upa upba dna dnba vcpa loop_open vpreset ib_cp vdda 0 cp
vma vcpa vfa 0
xlpfa vfa vctrla 0 lpf
* vco control input
cvcoa vctrla 0 0.1p

* chain b, ref leads fb by 300 ps
xpfdb refb fbb upb_ upbb dnb_ dnbb vdd 0 pfd
xcpb upb_ upbb dnb_ dnbb vcpb loop_open vpreset ib_dummy vdd 0 cp
xlpfb vcpb vctrlb 0 lpf
cvcob vctrlb 0 0.1p

* static pumps, vcp held by a source swept across the window
vhold hold 0 0.85
vmu hold vcpu 0
vmd hold vcpd 0
xcpu vdd 0 0 vdd vcpu 0 vpreset ib_cmp vdd 0 cp
xcpd 0 vdd vdd 0 vcpd 0 vpreset ib_c2c vdd 0 cp

* filter alone for its element values
vfl1 fl1 0 dc 0 ac 1
xlf1 fl1 0 0 lpf
vfl2 fl2 0 dc 0 ac 1
xlf2 0 fl2 0 lpf

* the pfd's dynamic nodes float at dc, so a 1 tohm shunt on every node is
* added to let the dc sweep converge
.option rshunt=1e12
.option method=trap

.control

* pump currents across the window
dc vhold 0.4 1.3 0.225
let iup = -i(vmu)*1e6
let idn = i(vmd)*1e6
let mm = 200*abs(iup-idn)/(iup+idn)
let mismatch_pct = vecmax(mm)
let iup_ua_0v40 = iup[0]
let iup_ua_0v85 = iup[2]
let iup_ua_1v30 = iup[4]
let idn_ua_0v40 = idn[0]
let idn_ua_0v85 = idn[2]
let idn_ua_1v30 = idn[4]
echo "iup_ua_0v40 = $&iup_ua_0v40"
echo "iup_ua_0v85 = $&iup_ua_0v85"
echo "iup_ua_1v30 = $&iup_ua_1v30"
echo "idn_ua_0v40 = $&idn_ua_0v40"
echo "idn_ua_0v85 = $&idn_ua_0v85"
echo "idn_ua_1v30 = $&idn_ua_1v30"
echo "mismatch_pct = $&mismatch_pct"

* filter values
ac dec 1 1e4 1e8
let y1 = -i(vfl1)
let y2 = -i(vfl2)
let r3 = 1/real(y2[0])
let c3 = imag(y2[3])/(2*pi*1e7)
let y1p = y1 - 1/r3
let r1 = 1/real(y1p[4])
let c2 = imag(y1p[4])/(2*pi*1e8)
let c1 = imag(y1p[0])/(2*pi*1e4) - c2
let r1_kohm = r1/1e3
let r3_kohm = r3/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let c3_pf = c3*1e12
echo "r1_kohm = $&r1_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
echo "r3_kohm = $&r3_kohm"
echo "c3_pf = $&c3_pf"

* line fb up with ref at the pfd inputs
tran 2p 12n 0 20p
meas tran t_ref when v(refa)=v(vhalf) rise=1
meas tran t_fb when v(fba)=v(vhalf) rise=1
let vsup = v(vdd)[0]
let fb_delay = 1n + t_ref - t_fb
let fb_late = fb_delay + 300p
alter @vfba[pulse] = [ 0 $&vsup $&fb_delay 50p 50p 3.2833n 6.6667n ]
alter @vfbb[pulse] = [ 0 $&vsup $&fb_late 50p 50p 3.2833n 6.6667n ]

tran 2p 70n 0 20p

* aligned edges, eighth reference period
meas tran ta_ref when v(refa)=v(vhalf) rise=8
meas tran ta_fb when v(fba)=v(vhalf) rise=8
meas tran tu_r when v(upa)=v(vhalf) rise=1 from=ta_ref
meas tran tu_f when v(upa)=v(vhalf) fall=1 from=ta_ref
meas tran tub_f when v(upba)=v(vhalf) fall=1 from=ta_ref
meas tran td_r when v(dna)=v(vhalf) rise=1 from=ta_ref
meas tran td_f when v(dna)=v(vhalf) fall=1 from=ta_ref
meas tran tdb_f when v(dnba)=v(vhalf) fall=1 from=ta_ref
let align_ps = (ta_fb - ta_ref)*1e12
let up_width = (tu_f - tu_r)*1e12
let dn_width = (td_f - td_r)*1e12
let reset_pulse_ps = up_width
if dn_width < up_width
  let reset_pulse_ps = dn_width
end
let up_skew_ps = (tub_f - tu_r)*1e12
let dn_skew_ps = (tdb_f - td_r)*1e12
let updn_skew_ps = (tu_r - td_r)*1e12
echo "align_ps = $&align_ps"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "up_skew_ps = $&up_skew_ps"
echo "dn_skew_ps = $&dn_skew_ps"
echo "updn_skew_ps = $&updn_skew_ps"

* locked ripple over that period
let t0 = ta_ref - 1n
let t1 = ta_ref - 1n + 6.6667n
meas tran q_lock integ i(vma) from=t0 to=t1
meas tran vcmax max v(vctrla) from=t0 to=t1
meas tran vcmin min v(vctrla) from=t0 to=t1
meas tran ia avg i(vdda) from=t0 to=t1
let q_lock_fc = q_lock*1e15
let ripple_mv = (vcmax - vcmin)*1e3
let ivdd_ma = -ia*1e3
echo "q_lock_fc = $&q_lock_fc"
echo "ripple_mv = $&ripple_mv"
echo "ivdd_ma = $&ivdd_ma"

* preset while the loop is open, then ref leading fb
meas tran vp_open find v(vcpb) at=9.9n
meas tran vl0 find v(vctrlb) at=10n
meas tran vl1 find v(vctrlb) at=70n
let preset_offset_mv = (vp_open - 0.85)*1e3
let lead_dv_mv = (vl1 - vl0)*1e3
let lead_sign = 0
if lead_dv_mv > 0
  let lead_sign = 1
end
echo "preset_offset_mv = $&preset_offset_mv"
echo "lead_dv_mv = $&lead_dv_mv"
echo "lead_sign = $&lead_sign"
.endc
.end
