* third-order loop filter

.subckt lpf vcp vctrl vss

* zero resistor and integrating capacitor
xr1 vcp nz vss sky130_fd_pr__res_high_po w=1.41 l=16.2 $ 4 kohm including the head
* 55 plates of 30 um x 30 um make the 100 pf
xc1_1 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_22 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_23 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_24 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_25 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_26 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_27 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_28 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_29 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_30 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_31 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_32 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_33 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_34 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_35 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_36 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_37 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_38 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_39 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_40 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_41 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_42 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_43 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_44 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_45 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_46 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_47 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_48 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_49 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_50 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_51 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_52 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_53 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_54 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_55 nz vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_nz nz vss 20f $ wire

* ripple capacitor
xc2_1 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ two plates make 2.5 pf
xc2_2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* third pole
xr3 vcp vctrl vss sky130_fd_pr__res_high_po w=1.41 l=7.5 $ 2 kohm including the head
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pf, the vco varactor wells add 0.37 to 0.83 pf across the window

.ends lpf
