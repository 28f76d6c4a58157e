v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {varactor: 0.16 um keeps the depletion side nearly flat so the four pairs tune monotonically at every corner, 56 um2 gives 0.33 pF of range for four pairs} -40 -340 0 0 0.2 0.2 {}
T {Cc: 1.5 pF against up to 0.63 pF of varactor passes most of the swing and range, two 22.27 um units each because the generator stops at 30 um} -40 -300 0 0 0.2 0.2 {}
T {R_g: largest value with the gate nodes recovered in 15 ns at wcs, with the four pairs 7 to 8% of tank Q} -40 -260 0 0 0.2 0.2 {}
T {R_ct: holds ct at tune, 1.6 kohm with Cct gives the smallest worst pushing step and growth error of the whole-circuit sweep} -40 -220 0 0 0.2 0.2 {}
T {Cct: 13 um square (0.26 pF), second-harmonic termination chosen on the whole circuit against the conversion of the cross-coupled pair} -40 -180 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=p}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=n}
C {ipin.sym} -200 -60 0 0 {name=p3 lab=tune}
C {ipin.sym} -200 -40 0 0 {name=p4 lab=gate}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.16u w=352u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ct}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ct}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=ct}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.16u w=352u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=ct}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=gn}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=ct}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=ct}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C1A model=cap_cmim w=22.27e-6 l=22.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l9 lab=gp}
C {lab_pin.sym} 400 30 0 1 {name=l10 lab=p}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=C1B model=cap_cmim w=22.27e-6 l=22.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l31 lab=gp}
C {lab_pin.sym} 460 30 0 1 {name=l32 lab=p}
C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=C2A model=cap_cmim w=22.27e-6 l=22.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l11 lab=gn}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=n}
C {sg13g2_pr/cap_cmim.sym} 580 0 0 0 {name=C2B model=cap_cmim w=22.27e-6 l=22.27e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l33 lab=gn}
C {lab_pin.sym} 580 30 0 1 {name=l34 lab=n}
C {sg13g2_pr/rppd.sym} 760 0 0 0 {name=R1 w=0.5e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 -30 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 760 30 0 1 {name=l14 lab=gp}
C {sg13g2_pr/rppd.sym} 880 0 0 0 {name=R2 w=0.5e-6 l=9.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 -30 0 1 {name=l15 lab=gate}
C {lab_pin.sym} 880 30 0 1 {name=l16 lab=gn}
C {sg13g2_pr/rppd.sym} 1080 0 0 0 {name=R3 w=1e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l17 lab=tune}
C {lab_pin.sym} 1080 30 0 1 {name=l18 lab=ct}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=C3 model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l19 lab=ct}
C {lab_pin.sym} 1280 30 0 1 {name=l20 lab=vss}
