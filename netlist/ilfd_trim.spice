* ilfd tank trim, 3-bit binary mim bank
* a set bit opens its switch and removes its capacitance, so a higher code runs faster

.subckt ilfd_trim trim0 trim1 trim2 p n vdd vss

* bit 0
* 21 fF per side keeps the lsb under 1.7 % at the fast end of the range
xc0p p x0p sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xc0n n x0n sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* about 150 ohm on, q of the branch above 30
xs0 x0p on0 x0n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 150 kohm bias, negligible load on the tank
xr0p x0p trim0 vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xr0n x0n trim0 vss sky130_fd_pr__res_high_po w=0.35 l=146.9
* minimum inverter, static
xi0n on0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi0p on0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 1
* twice bit 0
xc1p p x1p sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
xc1n n x1n sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
* twice bit 0, same branch q
xs1 x1p on1 x1n vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xr1p x1p trim1 vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xr1n x1n trim1 vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xi1n on1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1p on1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* bit 2
* four times bit 0
xc2p p x2p sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
xc2n n x2n sky130_fd_pr__cap_mim_m3_1 w=6.45 l=6.45
* four times bit 0, same branch q
xs2 x2p on2 x2n vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32
xr2p x2p trim2 vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xr2n x2n trim2 vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xi2n on2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p on2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends ilfd_trim
