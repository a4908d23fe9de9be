.subckt out_driver in_p in_n out_en out_p out_n ib vdd vss

* bias reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1.2 v gate bias for the input pair
xrbt vdd vb vss sky130_fd_pr__res_high_po w=0.35 l=35.8
xrbb1 vb vbm vss sky130_fd_pr__res_high_po w=0.35 l=35.8
xrbb2 vbm vss vss sky130_fd_pr__res_high_po w=0.35 l=35.8
* quiets vb against input feedthrough
xcvb vb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* input coupling
* 100 ff against about 10 ff of gate
xcinp in_p gp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinn in_n gn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 150 kohm, corner near 10 mhz
xrgp gp vb vss sky130_fd_pr__res_high_po w=0.35 l=146.9
xrgn gn vb vss sky130_fd_pr__res_high_po w=0.35 l=146.9

* input stage, always biased
* 0.6 ma tail, 30x reference
xmti si ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=63.48 ps=63.48
* small pair keeps the tank load low
xmip xn gp si vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmin xp gn si vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
* about 1.3 kohm, 0.5 v swing per side
xrlp vdd xp vss sky130_fd_pr__res_high_po w=1 l=2.8
xrln vdd xn vss sky130_fd_pr__res_high_po w=1 l=2.8
cw_xp xp vss 5f
cw_xn xn vss 5f

* output stage
* wide pair for full steering at ss and 125 c
xmop out_n xp so vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
xmon out_p xn so vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
* 200 ohm loads
xrop vdd out_p vss sky130_fd_pr__res_high_po w=5.73 l=2.25
xron vdd out_n vss sky130_fd_pr__res_high_po w=5.73 l=2.25
* tail steering pair, gated the tail current is parked on out_n
* equal halves that each carry 4.1 ma with the gate at vdd, the widest the steering driver moves in
* about 100 ps
xmen so en tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=52.64 ps=52.64
xmpk out_n enb tail vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=6.96 as=6.96 pd=52.64 ps=52.64
* hold switch, 48 um beside xmen so that the tail sits as high as with one wide switch
* it opens straight from out_en, at least a period before xmpk takes the current, and closes only
* after the steering driver has moved the current to the pair, so it never moves current between legs
xmhd so hold tail vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 nf=8 ad=13.92 as=13.92 pd=100.6 ps=100.6
* holds so near its working level while gated, to limit the dip when the pair takes the current back
xmbl so vdd tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 4.2 ma tail ungated at tt, 186x reference
* the mirror gives 8% less at ff and 125 c, where the fast poly loads and the latch clocks on xp and xn
* also lower the swing, so the ratio is set for 300 mv there
xmto tail ib vss vss sky130_fd_pr__nfet_01v8 w=186 l=0.5 nf=36 ad=52.2 as=52.2 pd=380.88 ps=380.88
cw_so so vss 10f
cw_tail tail vss 10f

* enable input
xmd0n d0 out_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd0p d0 out_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* latch tail bias
* a copy of the reference current into a wide lvt diode, because tails mirrored from ib need 0.5 v
* at ff and 125 c, more than the clock pairs leave them
xmbc pm ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbp pm pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbq nb pm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* latch clocks from the input stage
* 55 ff against 13 um of clock gates on each side, rebiased at vb below the data pairs
* every 10 ff on xp and xn costs about 9 mv of swing at ff and 125 c
xccp xp ckp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xccn xn ckn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xrcp ckp vb vss sky130_fd_pr__res_high_po w=0.35 l=20
xrcn ckn vb vss sky130_fd_pr__res_high_po w=0.35 l=20
cw_ckp ckp vss 3f
cw_ckn ckn vss 3f

* common load head of the eight latches
* 0.3 v below vdd, so that the steering driver's pair sits below en and enb
xrlt vdd lt vss sky130_fd_pr__res_high_po w=1 l=1

* synchroniser, three master-slave flip-flops
* an out_en edge at the decision instant leaves a latch near balance, and on the sine clock a latch
* regenerates only slowly at 125 c, so the second and third flip-flops give it two more periods
* 50 ua, 0.35 v swing, cross pair twice the data pair for gain in the hold half-period
* the hold-side clock device is twice the data side, so a master opens late and closes early and
* never overlaps its slave on the slow sine clock
* first master, transparent while xp is low
xrsmp lt sm_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrsmn lt sm_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmsmdp sm_n out_en smd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsmdn sm_p d0 smd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsmlp sm_n sm_p sml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsmln sm_p sm_n sml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsmcd smd ckn smt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsmcl sml ckp smt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsmt smt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_sm_p sm_p vss 2f
cw_sm_n sm_n vss 2f

* first slave, transparent while xp is high
xrssp lt ss_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrssn lt ss_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmssdp ss_n sm_p ssd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmssdn ss_p sm_n ssd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsslp ss_n ss_p ssl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmssln ss_p ss_n ssl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsscd ssd ckp sst vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsscl ssl ckn sst vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsst sst nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_ss_p ss_p vss 2f
cw_ss_n ss_n vss 2f

* second master, sized as the first
xrtmp lt tm_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrtmn lt tm_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmtmdp tm_n ss_p tmd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtmdn tm_p ss_n tmd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtmlp tm_n tm_p tml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtmln tm_p tm_n tml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtmcd tmd ckn tmt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtmcl tml ckp tmt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtmt tmt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_tm_p tm_p vss 2f
cw_tm_n tm_n vss 2f

* second slave, sized as the first
xrtsp lt ts_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrtsn lt ts_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmtsdp ts_n tm_p tsd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtsdn ts_p tm_n tsd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtslp ts_n ts_p tsl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtsln ts_p ts_n tsl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtscd tsd ckp tst vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtscl tsl ckn tst vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtst tst nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_ts_p ts_p vss 2f
cw_ts_n ts_n vss 2f

* third master, sized as the first
xrump lt um_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrumn lt um_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmumdp um_n ts_p umd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmumdn um_p ts_n umd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmumlp um_n um_p uml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmumln um_p um_n uml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmumcd umd ckn umt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmumcl uml ckp umt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmumt umt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_um_p um_p vss 2f
cw_um_n um_n vss 2f

* third slave, sized as the first
xrusp lt us_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrusn lt us_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmusdp us_n um_p usd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmusdn us_p um_n usd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuslp us_n us_p usl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmusln us_p us_n usl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmuscd usd ckp ust vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuscl usl ckn ust vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmust ust nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_us_p us_p vss 2f
cw_us_n us_n vss 2f

* retiming master, transparent while xp is low, sized as the first
xrrmp lt rm_p vss sky130_fd_pr__res_high_po w=0.35 l=6
xrrmn lt rm_n vss sky130_fd_pr__res_high_po w=0.35 l=6
xmrmdp rm_n us_p rmd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrmdn rm_p us_n rmd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrmlp rm_n rm_p rml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrmln rm_p rm_n rml vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrmcd rmd ckn rmt vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrmcl rml ckp rmt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrmt rmt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
cw_rm_p rm_p vss 2f
cw_rm_n rm_n vss 2f

* retiming slave, transparent while xp is high
* 150 ua into 2 kohm, three times the current of the other latches, so that it switches soon after
* the rising crossing of xp at ss and 125 c and the handover lands early in the half-period in which
* the pair already steers to out_n
* the hold-side clock device is 1.5 times the data side, so that the slave holds against its
* master while xp is low
xrrsp lt rs_p vss sky130_fd_pr__res_high_po w=0.35 l=2
xrrsn lt rs_n vss sky130_fd_pr__res_high_po w=0.35 l=2
xmrsdp rs_n rm_p rsd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrsdn rs_p rm_n rsd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrslp rs_n rs_p rsl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrsln rs_p rs_n rsl vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrscd rsd ckp rst vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrscl rsl ckn rst vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrst rst nb vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48
cw_rs_p rs_p vss 2f
cw_rs_n rs_n vss 2f

* steering driver
* 0.4 ma into 2.4 kohm, about 0.95 v below vdd
* the low level must stay near 0.75 v below vdd with fast poly at ss and 125 c, or the lvt xmpk keeps
* about 0.3 ma of the enabled tail while the hold switch is open
* 8 um standard threshold pair, whose common source stays below en and enb and high enough that the
* off side is cut at ff and 125 c
xrstp vdd en vss sky130_fd_pr__res_high_po w=1 l=6
xrstn vdd enb vss sky130_fd_pr__res_high_po w=1 l=6
xmstp enb rs_p stt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmstn en rs_n stt vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmstt stt nb vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=32 ad=23.2 as=23.2 pd=164.6 ps=164.6
cw_en en vss 3f
cw_enb enb vss 3f

* hold switch driver
* hq rises once enb has fallen while out_en is high, and falls with out_en
* minimum lvt pull-up, because enb only falls to 1 v
xmhp1 hp enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhp2 hq d0 hp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhn hq d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* matching gate load on en
xmhdm vdd en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhb1n hqb hq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmhb1p hqb hq vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 80 ff of switch gate
xmhb2n hold hqb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhb2p hold hqb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_hq hq vss 1f
cw_hold hold vss 5f

.ends out_driver
