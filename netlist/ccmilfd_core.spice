* ccmilfd core, the drawn cell
* the structure follows Design of 24-GHz 0.8-V 1.51-mW Coupling Current-Mode Injection-Locked
* Frequency Divider With Wide Locking Range, Section III-B. Each core pair shares its source node
* with the coupling pair driven from the same tank, so one tail feeds both.

.subckt ccmilfd_core tank_p tank_n gj_p gj_n dj_p dj_n i_p i_n q_p q_n ib vss

* mirror reference
* 20 ua, l = 0.5 for mirror accuracy
* ib sits at one gate-source voltage, about 0.83 v, which leaves the feeding cascode its headroom at 1.71 v
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core tails, 33 times the reference in width
* the source nodes see only these drains, so the injected current goes into the pairs
* 6 um fingers, so the extracted netlist holds 11 devices a tail rather than 33
xmti si ib vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=11 ad=19.14 as=19.14 pd=138.38 ps=138.38
xmtq sq ib vss vss sky130_fd_pr__nfet_01v8 w=66 l=0.5 nf=11 ad=19.14 as=19.14 pd=138.38 ps=138.38

* i core, tail si
* equal to the coupling pair, so each takes half the tail and the coupling adds 45 degrees
xm1 i_p i_n si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm2 i_n i_p si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* coupling into q, gates on i, tail si
xm5 q_p i_n si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm6 q_n i_p si vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* q core, tail sq
xm3 q_p q_n sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm4 q_n q_p sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* coupling into i, gates on q inverted, tail sq
xm7 i_p q_p sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xm8 i_n q_n sq vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* injection pair, tank_p toward si and tank_n toward sq
* the pair switches fully on 1 v differential, so its 4.8 ghz current barely depends on the vco swing
* and its dc current is the tail alone whether the vco runs or not
xmja dj_p gj_p tj vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
xmjb dj_n gj_n tj vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16
* injection tail, 78 times the reference in width, in 6 um fingers like the core tails
xmtj tj ib vss vss sky130_fd_pr__nfet_01v8 w=156 l=0.5 nf=26 ad=45.24 as=45.24 pd=327.08 ps=327.08
* 100 ff against about 15 ff of gate
xcgp tank_p gj_p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcgn tank_n gj_n sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 400 ff, about 80 ohm at 4.8 ghz
xcsp dj_p si sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcsn dj_n sq sky130_fd_pr__cap_mim_m3_1 w=14 l=14

.ends ccmilfd_core
