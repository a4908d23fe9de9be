* centre-tapped coil, pi model with q = 10 at f0
.subckt coil p n ct l=2n f0=4.8g csub=30f
lhalf_p p mid_p {l/2}
rhalf_p mid_p ct {3.14159265*f0*l/10}
lhalf_n ct mid_n {l/2}
rhalf_n mid_n n {3.14159265*f0*l/10}
csub_p p 0 {csub/2}
csub_n n 0 {csub/2}
.ends coil
