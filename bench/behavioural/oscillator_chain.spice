* behavioural vco, ccmilfd and feedback divider
.subckt oscillator_chain vctrl fb vdd vss vlock=0.85 k0=0 k1=5e8 k2=0 k3=0 vlow=0.4 vhigh=1.3 gate_share=0.15
+ gate_tau=12n bias_share=0.01 bias_tau=500n cfast=0.5p cslow=0.1p tau=45n delay=0 slope=0 edge=50p rout=100
+ fnom=4.8g ratio=32

* varactor wells on vctrl, the slow share behind the gate bias resistors
cfast vctrl vss {cfast}
rslow vctrl slow {tau / cslow}
cslow slow vss {cslow}

* the gain's lags behind vctrl, through the varactor gates' own bias resistors and through the bias divider
egate gate_in vss vctrl vss 1
rgate gate_in gate 1k
cgate gate vss {gate_tau / 1k}
ebias bias_in vss vctrl vss 1
rbias bias_in bias 1k
cbias bias vss {bias_tau / 1k}

* control as the tank sees it, held to the fitted window
beff eff vss v=min(max((1 - gate_share - bias_share) * v(vctrl, vss) + gate_share * v(gate, vss)
+ + bias_share * v(bias, vss), vlow), vhigh) - vlock

* frequency less nominal, in hz
bdev dev vss v=k0 + k1 * v(eff, vss) + k2 * v(eff, vss)^2 + k3 * v(eff, vss)^3

* excess phase in vco cycles; the current is scaled by 1n to keep the node near one volt
bphase vss phase i=1e-9 * v(dev, vss)
cphase phase vss 1n

* feedback phase after the ccmilfd and divider delay, which moves with the vco frequency
bfb fb_source vss v=v(vdd, vss) * (0.5 + 0.5 * tanh(2.1972 * ratio / (6.283185307 * edge * fnom)
+ * sin(6.283185307 * (time * fnom / ratio + (v(phase, vss) - (fnom + v(dev, vss)) * (delay + slope * v(dev, vss))) / ratio))))
* source resistance of the last stage, small beside the fitted edge
rfb fb_source fb {rout}
.ends oscillator_chain
