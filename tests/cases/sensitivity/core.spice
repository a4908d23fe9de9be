* two-finger tail, one finger with drain and source swapped, as an extraction may write them
.subckt ccmilfd_core tank_p tank_n gj_p gj_n dj_p dj_n i_p i_n q_p q_n ib vss
X0 si ib vss vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.5
X1 vss ib si vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.9 ps=6.3 w=6 l=0.5
X2 sq ib vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5
X3 dj_p gj_p tj vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
X4 tj gj_n dj_n vss sky130_fd_pr__nfet_01v8_lvt
+ w=7 l=0.15
X5 dj_p si sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X6 sq dj_n sky130_fd_pr__cap_mim_m3_1 l=14 w=14
X7 si i_p i_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15
Cw0 dj_p si 17.3f
Cw1 si dj_p 1e-15
Cw2 dj_n vss 3f
.ends ccmilfd_core
