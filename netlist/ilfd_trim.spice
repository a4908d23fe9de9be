* ilfd tank trim, 3-bit binary mim bank
* a set bit opens its switch and removes its capacitance, so a higher code runs faster

.subckt ilfd_trim trim0 trim1 trim2 p n vdd vss

* bit 0
* 10 ff per side keeps every step under 1.7 % at the ss corner
xc0p p x0p sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xc0n n x0n sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* about 100 ohm on, q of the branch above 100
xs0 x0p on0 x0n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16
* 26 kohm seen from the branch, so the open branch settles within a nanosecond of a code change.
* An open branch sits at half the bit level, not at the level itself, because its drain carries the
* tank swing and would reach vdd plus the swing against the grounded gate, above 1.95 v.
xr0pt x0p trim0 vss sky130_fd_pr__res_high_po w=0.35 l=56
xr0pb x0p vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xr0nt x0n trim0 vss sky130_fd_pr__res_high_po w=0.35 l=56
xr0nb x0n vss vss sky130_fd_pr__res_high_po w=0.35 l=56
* minimum inverter, static
xi0n on0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p on0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1
* twice bit 0
xc1p p x1p sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
xc1n n x1n sky130_fd_pr__cap_mim_m3_1 w=3.17 l=3.17
* switch scaled with the capacitor, same branch q
xs1 x1p on1 x1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=2.9 as=2.9 pd=22.32 ps=22.32
xr1pt x1p trim1 vss sky130_fd_pr__res_high_po w=0.35 l=56
xr1pb x1p vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xr1nt x1n trim1 vss sky130_fd_pr__res_high_po w=0.35 l=56
xr1nb x1n vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xi1n on1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p on1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
* four times bit 0
xc2p p x2p sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n n x2n sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* switch scaled with the capacitor, same branch q
xs2 x2p on2 x2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=5.8 as=5.8 pd=44.64 ps=44.64
xr2pt x2p trim2 vss sky130_fd_pr__res_high_po w=0.35 l=56
xr2pb x2p vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xr2nt x2n trim2 vss sky130_fd_pr__res_high_po w=0.35 l=56
xr2nb x2n vss vss sky130_fd_pr__res_high_po w=0.35 l=56
xi2n on2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p on2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ilfd_trim
