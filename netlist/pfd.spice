* tristate phase-frequency detector with delayed and-reset

.subckt pfd ref fb loop_open up upb dn dnb vdd vss

* loop_open buffer
xmp_lo1 open_b loop_open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic input
xmn_lo1 open_b loop_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic input
xmp_lo2 open open_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the arm flip-flop only
xmn_lo2 open open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the arm flip-flop only
cw_open_b open_b vss 3f $ wire

* arm flip-flop, clocked by the undelayed ref and cleared while the loop is open
* arm releases both flip-flops well before the delayed edges reach them, so a
* feedback edge that lags the arming ref edge by any time is counted, and one
* that leads it by more than the input delay less the arm latency is not
xmp_a1 aa ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same cell as the up flip-flop
xmp_a2 xa open aa vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same cell as the up flip-flop
xmn_a3 xa open vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same cell as the up flip-flop
xmp_a4 armn xa vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same cell as the up flip-flop
xmn_a5 ab ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the ref edge
xmn_a6 armn xa ab vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the ref edge
xmp_ai arm armn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives both reset gates fast
xmn_ai arm armn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both reset gates fast
cw_armn armn vss 2f $ wire
cw_arm arm vss 3f $ wire

* armn keeper
* armn is only refreshed by ref edges, so a weak feedback inverter holds it
* through a missing reference
xmp_ak armn arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to the set stack
xmn_ak armn arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak, loses to the clear pull-up

* dummy clock input on fb
xmp_fl fb_load fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gate load of xmp_a1 on ref
xmn_fl fb_load fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load of xmn_a5 on ref
cw_fb_load fb_load vss 2f $ wire

* matched input delays
* the delay must stay well above the arm latency at every corner, so three
* long-channel stages give about twice it
xmp_rd1 rd1 ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load
xmn_rd1 rd1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small input load
xmp_rd2 rd2 rd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay
xmn_rd2 rd2 rd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for delay
xmp_rd3 rd3 rd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay
xmn_rd3 rd3 rd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for delay
xmp_rd4 rd4 rd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long channel for delay
xmn_rd4 rd4 rd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel for delay
xmp_rd5 rd5 rd4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores a fast edge
xmn_rd5 rd5 rd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restores a fast edge
xmp_rd6 ref_d rd5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clocks the up flip-flop
xmn_rd6 ref_d rd5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ clocks the up flip-flop
xmp_fd1 fd1 fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ref delay
xmn_fd1 fd1 fb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the ref delay
xmp_fd2 fd2 fd1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ref delay
xmn_fd2 fd2 fd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the ref delay
xmp_fd3 fd3 fd2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ref delay
xmn_fd3 fd3 fd2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the ref delay
xmp_fd4 fd4 fd3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ref delay
xmn_fd4 fd4 fd3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the ref delay
xmp_fd5 fd5 fd4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the ref delay
xmn_fd5 fd5 fd4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ same as the ref delay
xmp_fd6 fb_d fd5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as the ref delay
xmn_fd6 fb_d fd5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same as the ref delay
cw_rd1 rd1 vss 2f $ wire
cw_fd1 fd1 vss 2f $ wire
cw_ref_d ref_d vss 3f $ wire
cw_fb_d fb_d vss 3f $ wire

* up flip-flop, rising ref_d pulls upn low
xmp_u1 ua ref_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmp_u2 xu rst_up ua vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmn_u3 xu rst_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset pull-down
xmp_u4 upn xu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears up quickly
xmn_u5 ub ref_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the ref_d edge
xmn_u6 upn xu ub vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the ref_d edge
cw_upn upn vss 3f $ wire

* down flip-flop, rising fb_d pulls dnn low
xmp_d1 da fb_d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmp_d2 xd rst_dn da vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmn_d3 xd rst_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset pull-down
xmp_d4 dnn xd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears dn quickly
xmn_d5 db fb_d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the fb_d edge
xmn_d6 dnn xd db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the fb_d edge
cw_dnn dnn vss 3f $ wire

* and of up and dn, then the reset delay
* the loop from upn through the reset and back holds both pulses for about
* 250 ps, so the pump switches always open fully and there is no dead zone
xmp_nor1 nr1 upn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
xmp_nor2 rst0 dnn nr1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nor pull-up
xmn_nor1 rst0 upn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor pull-down
xmn_nor2 rst0 dnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor pull-down
xmp_dl1 rst1 rst0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ delay
xmn_dl1 rst1 rst0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ delay

* flip-flop resets, also held while arm is low
xmp_rsu rst_up rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ nand, reset or not armed
xmp_rsu_a rst_up arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ nand, reset or not armed
xmn_rsu rst_up rst1 rsu_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, each twice the inverter width
xmn_rsu_a rsu_x arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, each twice the inverter width
xmp_rsd rst_dn rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as the up reset
xmp_rsd_a rst_dn arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as the up reset
xmn_rsd rst_dn rst1 rsd_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up reset
xmn_rsd_a rsd_x arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up reset
cw_rst_up rst_up vss 3f $ wire
cw_rst_dn rst_dn vss 3f $ wire

* up outputs, three stages against two
xmp_ua1 ua1 upn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper
xmn_ua1 ua1 upn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
xmp_ua2 ua2 ua1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ taper
xmn_ua2 ua2 ua1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper
xmp_ua3 up ua2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32 $ drives about 200 ff of switch gate
xmn_ua3 up ua2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ drives about 200 ff of switch gate
xmp_ub1 ub1 upn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ slow stage, matches the three-stage path
xmn_ub1 ub1 upn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow stage, matches the three-stage path
xmp_ub2 upb ub1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32 $ drives about 200 ff of switch gate
xmn_ub2 upb ub1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ drives about 200 ff of switch gate
cw_ua1 ua1 vss 2f $ wire
cw_ua2 ua2 vss 2f $ wire
cw_ub1 ub1 vss 2f $ wire

* dn outputs, same as up because the pump loads all four lines equally
xmp_da1 da1 dnn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper
xmn_da1 da1 dnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ taper
xmp_da2 da2 da1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ taper
xmn_da2 da2 da1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper
xmp_da3 dn da2 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32 $ drives about 200 ff of switch gate
xmn_da3 dn da2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ drives about 200 ff of switch gate
xmp_db1 db1 dnn vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ slow stage, matches the three-stage path
xmn_db1 db1 dnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow stage, matches the three-stage path
xmp_db2 dnb db1 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=0.15 nf=4 ad=4.35 as=4.35 pd=32.32 ps=32.32 $ drives about 200 ff of switch gate
xmn_db2 dnb db1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16 $ drives about 200 ff of switch gate
cw_da1 da1 vss 2f $ wire
cw_da2 da2 vss 2f $ wire
cw_db1 db1 vss 2f $ wire

.ends pfd
