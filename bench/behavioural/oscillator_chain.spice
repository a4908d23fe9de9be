* behavioural vco, ccmilfd and feedback divider
.subckt oscillator_chain vctrl tank_p tank_n fb vdd vss f0=4.8g v0=0.85 kvco=520meg delay=400p cin=100f
cin vctrl vss {cin}

* vco phase in cycles
bphase vss phase i={f0 + kvco*(v(vctrl, vss) - v0)}
cphase phase vss 1
btank_p tank_p vss v={v(vdd, vss) + 0.6*sin(6.283185307*v(phase, vss))}
btank_n tank_n vss v={v(vdd, vss) - 0.6*sin(6.283185307*v(phase, vss))}

* divide by 32 with the chain's delay, through the last stage's output resistance
bfb fb_ideal vss v={v(vdd, vss)*(0.5 + 0.5*tanh(40*sin(6.283185307*(v(phase, vss) - delay*f0)/32)))}
rfb fb_ideal fb 300
.ends oscillator_chain
