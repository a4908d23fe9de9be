vco testbench: tuning, gain, swing and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/coil.spice
.include ../netlist/vco.spice

.param vdd=1.8
.option method=trap

vdd vdd 0 {vdd}
vbias vdd_bias 0 {vdd}
iib vdd_bias ib 20u

* control voltage through the last filter section
vtune tune 0 0.85
rtune tune vctrl 2k
ctune vctrl 0 0.3p

* band code, 1000 to start
vband0 code0 0 0
vband1 code1 0 0
vband2 code2 0 0
vband3 code3 0 {vdd}
rband0 code0 band0 1k
rband1 code1 band1 1k
rband2 code2 band2 1k
rband3 code3 band3 1k

xvco vctrl band0 band1 band2 band3 tank_p tank_n ib vdd 0 vco
xcoil tank_p tank_n vdd coil l=2.6n f0=4.8g csub=30f

* divider injection devices and wire
xinj_p inj_drain_p tank_p inj_source_p 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xinj_n inj_drain_n tank_n inj_source_n 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
vinj inj 0 0.4
rinj_drain_p inj_drain_p inj 200
rinj_source_p inj_source_p inj 200
rinj_drain_n inj_drain_n inj 200
rinj_source_n inj_source_n inj 200
cinj_drain_p inj_drain_p 0 20f
cinj_source_p inj_source_p 0 20f
cinj_drain_n inj_drain_n 0 20f
cinj_source_n inj_source_n 0 20f
cwire_p tank_p 0 10f
cwire_n tank_n 0 10f

* start-up kick
.ic v(tank_p)=1.85 v(tank_n)=1.8

.control
* code 8 and code 4 or 12 at the middle of the window give the code nearest 4.80 GHz. that
* code is then run across the window, its upper neighbour at two points and the bank ends at
* both edges.
set codes = ( 8 )
set tunes = ( 850 )
set freqs = ( )
set swings = ( )
set k = 1
while $k <= $#codes
  set code = $codes[$k]
  set tune = $tunes[$k]
  alter vband0 dc = 1.8*(floor($code/1)%2)
  alter vband1 dc = 1.8*(floor($code/2)%2)
  alter vband2 dc = 1.8*(floor($code/4)%2)
  alter vband3 dc = 1.8*(floor($code/8)%2)
  alter vtune dc = $tune/1000
  tran 1p 11n 0 1p

  let vd = v(tank_p) - v(tank_n)

  * a failed measurement keeps these values
  let span = 1
  let peak = 0
  let trough = 0
  let supply = 0
  let rise_time = 0

  * 28 periods after 4 ns, at least 5 ns at every code
  meas tran span trig vd val=0 rise=1 td=4n targ vd val=0 rise=29 td=4n
  meas tran peak max vd from=4n to=11n
  meas tran trough min vd from=4n to=11n
  meas tran supply avg i(vdd) from=4n to=11n
  let freq = 28/span/1e9
  let swing = (peak - trough)/2
  let threshold = 0.8*swing
  meas tran rise_time when vd=threshold rise=1
  let startup = rise_time*1e9
  let current = -supply*1000
  echo freq_code{$code}_mv{$tune}_ghz = $&freq
  echo swing_code{$code}_mv{$tune}_v = $&swing
  set freqs = ( $freqs $&freq )
  set swings = ( $swings $&swing )
  if $k = 1
    set current_lock = "$&current"
    set startup_lock = "$&startup"
    if freq gt 4.8
      set codes = ( $codes 12 )
    else
      set codes = ( $codes 4 )
    end
    set tunes = ( $tunes 850 )
  end
  if $k = 2
    let step = abs($freqs[1] - $freqs[2])/4
    let best = floor(8 + ($freqs[1] - 4.8)/step + 0.5)
    let best = best - (best gt 15)*(best - 15) + (best lt 1)*(1 - best)
    let upper = best - 1
    set best_code = "$&best"
    if best eq 8
      set codes = ( $codes 8 8 8 8 7 7 0 0 15 15 )
      set tunes = ( $tunes 800 900 400 1300 400 850 400 1300 400 1300 )
      set picks = ( 3 1 4 5 6 7 8 9 10 11 12 )
    else
      set codes = ( $codes $&best $&best $&best $&best $&best $&upper $&upper 0 0 15 15 )
      set tunes = ( $tunes 800 850 900 400 1300 400 850 400 1300 400 1300 )
      set picks = ( 3 4 5 6 7 8 9 10 11 12 13 )
    end
  end
  destroy all
  let next = $k + 1
  set k = "$&next"
end

* figures, gain and swing at the code nearest 4.80 GHz
set below = $picks[1]
set middle = $picks[2]
set above = $picks[3]
set bestlow = $picks[4]
set besthigh = $picks[5]
set upperlow = $picks[6]
set uppermid = $picks[7]
set toplow = $picks[8]
set tophigh = $picks[9]
set bottomlow = $picks[10]
set bottomhigh = $picks[11]
let freq_ghz = $freqs[1]
let kvco_mhz_per_v = ($freqs[$above] - $freqs[$below])/0.1*1000
let lock_vctrl_v = 0.85 + (4.8 - $freqs[$middle])/kvco_mhz_per_v*1000
let swing_v = $swings[$middle]
let ivdd_ma = $current_lock
let startup_ns = $startup_lock
let range_best_mhz = ($freqs[$besthigh] - $freqs[$bestlow])*1000
let range_top_mhz = ($freqs[$tophigh] - $freqs[$toplow])*1000
let range_bottom_mhz = ($freqs[$bottomhigh] - $freqs[$bottomlow])*1000
let range_min_mhz = range_best_mhz
let range_min_mhz = range_min_mhz - (range_top_mhz lt range_min_mhz)*(range_min_mhz - range_top_mhz)
let range_min_mhz = range_min_mhz - (range_bottom_mhz lt range_min_mhz)*(range_min_mhz - range_bottom_mhz)
let cover_low_mhz = (4.8 - $freqs[$bestlow])*1000
let cover_high_mhz = ($freqs[$besthigh] - 4.8)*1000
let cover_margin_mhz = cover_low_mhz - (cover_high_mhz lt cover_low_mhz)*(cover_low_mhz - cover_high_mhz)
let step_mhz = ($freqs[$uppermid] - $freqs[$middle])*1000
let overlap_pct = ($freqs[$besthigh] - $freqs[$upperlow])/($freqs[$uppermid] - $freqs[$middle])*100
let span_low_ghz = $freqs[$bottomlow]
let span_high_ghz = $freqs[$tophigh]
echo best_code = $best_code
echo freq_ghz = $&freq_ghz
echo kvco_mhz_per_v = $&kvco_mhz_per_v
echo lock_vctrl_v = $&lock_vctrl_v
echo swing_v = $&swing_v
echo ivdd_ma = $&ivdd_ma
echo startup_ns = $&startup_ns
echo range_min_mhz = $&range_min_mhz
echo cover_margin_mhz = $&cover_margin_mhz
echo step_mhz = $&step_mhz
echo overlap_pct = $&overlap_pct
echo span_low_ghz = $&span_low_ghz
echo span_high_ghz = $&span_high_ghz
.endc
.end
