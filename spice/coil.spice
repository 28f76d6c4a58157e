.subckt coil lp ln ct
l1 lp m1 0.667n
r1 m1 ct 1.257
l2 ct m2 0.667n
r2 m2 ln 1.257
k1 l1 l2 0.5
.ends coil
