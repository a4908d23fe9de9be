ccmilfd testbench: trim codes free running, locking range at code 4, quadrature, swing and current

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/coil.spice
.include ../netlist/ccmilfd.spice
.include ../netlist/ilfd_trim.spice

.param vdd=1.8
vdd vdd 0 {vdd}

* bias reference from its own supply so that i(vdd) is the block alone
vref vref 0 {vdd}
iref vref ib 20u

* vco tank replica, 150 ohm a side
vtp tank_p_src 0 sin({vdd} 0 4.8g 0 0 0)
vtn tank_n_src 0 sin({vdd} 0 4.8g 0 0 180)
rtp tank_p_src tank_p 150
rtn tank_n_src tank_n 150

ven inj_en 0 0
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 {vdd}

x1 tank_p tank_n inj_en i_p i_n q_p q_n ib vdd 0 ccmilfd
xtrimi trim0 trim1 trim2 i_p i_n vdd 0 ilfd_trim
xtrimq trim0 trim1 trim2 q_p q_n vdd 0 ilfd_trim
xcoili i_p i_n vdd coil l=15n f0=2.4g csub=30f
xcoilq q_p q_n vdd coil l=15n f0=2.4g csub=30f

* divider, driver and xor input gates plus wire, an estimate
cli_p i_p 0 40f
cli_n i_n 0 40f
clq_p q_p 0 40f
clq_n q_n 0 40f

* start near the final swing with i at its peak and q crossing, to shorten the settling before lock
.ic v(i_p)=2.15 v(i_n)=1.45 v(q_p)=1.8 v(q_n)=1.8
.option method=trap

.control
set noaskquit
save v(i_p) v(i_n) v(q_p) v(q_n) i(vdd)

* free running, injection off, vco tank quiet
foreach code 0 1 2 3 4 5 6 7
  let b0 = 1.8*($code % 2)
  let b1 = 1.8*(floor($code/2) % 2)
  let b2 = 1.8*(floor($code/4) % 2)
  alter vt0 dc = b0
  alter vt1 dc = b1
  alter vt2 dc = b2
  tran 2p 12n 0 2p uic
  let vi = v(i_p)-v(i_n)
  meas tran ta when vi=0 rise=12
  meas tran tb when vi=0 rise=26
  let free = 14/(tb-ta)/1e9
  echo "free{$code}_ghz = $&free"
  if $code = 4
    set free4 = "$&free"
  end
end
echo "free_ghz = $free4"

* locked at 4.8 GHz, 1.2 V differential drive
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 1.8
alter ven dc = 1.8
alter @vtp[sin] = [ 1.8 0.6 4.8e9 0 0 0 ]
alter @vtn[sin] = [ 1.8 0.6 4.8e9 0 0 180 ]
tran 1p 20n 0 1p uic
let vi = v(i_p)-v(i_n)
let vq = v(q_p)-v(q_n)
meas tran ti when vi=0 rise=40
meas tran tq when vq=0 rise=40
let phase = (tq-ti)*2.4e9*360
let phase = phase - 360*floor(phase/360)
let quad = phase - 90
echo "quad_error_deg = $&quad"
meas tran vmax max vi from=17n to=20n
meas tran vmin min vi from=17n to=20n
let swing = (vmax-vmin)/2
echo "swing_v = $&swing"
meas tran idd avg i(vdd) from=17n to=20n
let ivdd = -idd*1e3
echo "ivdd_ma = $&ivdd"

* locking range at the smallest vco swing, 0.5 V a side, walked out from 4.8 GHz
* a run counts as locked when the output period over the last 4 ns is within 3e-4 of twice the input
* period and the window before it is within 3e-3, because lock near the edges is still settling at 20 ns
set lock_low = 4.8
set lock_high = 4.8
set low_done = 0
foreach fin 4.75e9 4.7e9 4.65e9 4.6e9 4.55e9
  if $low_done = 0
    alter @vtp[sin] = [ 1.8 0.5 $fin 0 0 0 ]
    alter @vtn[sin] = [ 1.8 0.5 $fin 0 0 180 ]
    tran 1p 20n 0 1p uic
    let vi = v(i_p)-v(i_n)
    meas tran ta when vi=0 cross=50
    meas tran tb when vi=0 cross=70
    meas tran tc when vi=0 cross=88
    let error1 = abs((tb-ta)*$fin/20 - 1)
    let error2 = abs((tc-tb)*$fin/18 - 1)
    let ghz = $fin/1e9
    if error1 < 3e-3 and error2 < 3e-4
      set lock_low = "$&ghz"
    else
      set low_done = 1
    end
  end
end
set high_done = 0
foreach fin 4.85e9 4.9e9 4.95e9 5.0e9 5.05e9
  if $high_done = 0
    alter @vtp[sin] = [ 1.8 0.5 $fin 0 0 0 ]
    alter @vtn[sin] = [ 1.8 0.5 $fin 0 0 180 ]
    tran 1p 20n 0 1p uic
    let vi = v(i_p)-v(i_n)
    meas tran ta when vi=0 cross=50
    meas tran tb when vi=0 cross=70
    meas tran tc when vi=0 cross=88
    let error1 = abs((tb-ta)*$fin/20 - 1)
    let error2 = abs((tc-tb)*$fin/18 - 1)
    let ghz = $fin/1e9
    if error1 < 3e-3 and error2 < 3e-4
      set lock_high = "$&ghz"
    else
      set high_done = 1
    end
  end
end
echo "lock_low_ghz = $lock_low"
echo "lock_high_ghz = $lock_high"
.endc

.end
