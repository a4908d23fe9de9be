* tristate phase-frequency detector with delayed and-reset

.subckt pfd ref fb loop_open up upb dn dnb vdd vss

* up flip-flop, rising ref pulls upn low
xmp_u1 ua ref vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmp_u2 xu rst_up ua vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmn_u3 xu rst_up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset pull-down
xmp_u4 upn xu vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears up quickly
xmn_u5 ub ref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the ref edge
xmn_u6 upn xu ub vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the ref edge
cw_upn upn vss 3f $ wire

* down flip-flop, rising fb pulls dnn low
xmp_d1 da fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmp_d2 xd rst_dn da vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
xmn_d3 xd rst_dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast reset pull-down
xmp_d4 dnn xd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ clears dn quickly
xmn_d5 db fb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the fb edge
xmn_d6 dnn xd db vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set on the fb edge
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

* flip-flop resets, held by loop_open on the up side and by the arming latch
* on the down side
xmp_rsu rst_up rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ nand, reset or loop open
xmp_rsu_o rst_up open_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ nand, reset or loop open
xmn_rsu rst_up rst1 rsu_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, each twice the inverter width
xmn_rsu_o rsu_x open_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked pair, each twice the inverter width
xmp_rsd rst_dn rst1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as the up reset
xmp_rsd_a rst_dn arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ same as the up reset
xmn_rsd rst_dn rst1 rsd_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up reset
xmn_rsd_a rsd_x arm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the up reset
cw_rst_up rst_up vss 3f $ wire
cw_rst_dn rst_dn vss 3f $ wire

* loop_open buffer
xmp_lo1 open_b loop_open vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic input
xmn_lo1 open_b loop_open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum logic input
xmp_lo2 open open_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the arming latch only
xmn_lo2 open open_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ drives the arming latch only
cw_open_b open_b vss 3f $ wire

* arming latch
* the first up pulse after the loop closes sets arm, which releases the down
* flip-flop, so a feedback edge that comes before it is ignored and the first
* pulse is always up. loop_open high clears arm.
xmp_us1 up_sense upn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small tap on upn
xmn_us1 up_sense upn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small tap on upn
xmp_ds1 dn_sense dnn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal load on dnn
xmn_ds1 dn_sense dnn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ equal load on dnn
xmp_arm1 arm_x open vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor, arm from disarm and open
xmp_arm2 arm disarm arm_x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor, arm from disarm and open
xmn_arm1 arm open vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, arm from disarm and open
xmn_arm2 arm disarm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, arm from disarm and open
xmp_dis1 dis_x arm vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor, disarm from arm and up
xmp_dis2 disarm up_sense dis_x vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ nor, disarm from arm and up
xmn_dis1 disarm arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, disarm from arm and up
xmn_dis2 disarm up_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ nor, disarm from arm and up
cw_arm arm vss 2f $ wire
cw_disarm disarm vss 2f $ wire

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
