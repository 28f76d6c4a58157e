v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {M1, M2: 72 fingers of 2.5 um at L = 0.13 um, for a loop gain of 2.22 to 2.44 at the 2.2 mA tail (startup bench at tt, slow and fast, extracted core)} -220 -170 0 0 0.2 0.2 {}
T {no wider, because the pair enters triode at the swing peaks and its capacitance then grows with the tail current (7 MHz of pushing at fast with 104 fingers)} -220 -150 0 0 0.2 0.2 {}
T {an even finger count puts the smaller inner drain diffusion on p and n} -220 -130 0 0 0.2 0.2 {}
T {M3: 44 fingers of 1.25 um at L = 0.18 um, each the size of MI in bias, ratio 44, so 50 uA in gives 2.2 mA} -220 140 0 0 0.2 0.2 {}
T {L = 0.18 um, because a longer tail leaks more than the 0.4 uA budget at fast and 85 C} -220 160 0 0 0.2 0.2 {}
T {low Vdsat keeps the tail saturated at slow, where the tail node is lowest} -220 180 0 0 0.2 0.2 {}
T {the layout ends the tail row in two dummy fingers on vss at each end, which have no device here} -220 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=180u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=p}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=n}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=180u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=n}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=p}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 130 260 0 0 {name=M3 l=0.18u w=55u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 150 230 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 110 260 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 150 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 150 260 0 1 {name=l12 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=p}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=n}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=nbias}
C {iopin.sym} -300 -20 0 0 {name=p4 lab=vss}
