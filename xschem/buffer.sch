v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CCP, CCN: 10 um square (about 0.15 pF), pass most of the tank swing to the gates, tank sees this in series with the gate} -250 -420 0 0 0.2 0.2 {}
T {bottom plate (MINUS) on the tank line, so its parasitic loads the tank and not the gate} -250 -400 0 0 0.2 0.2 {}
T {RGP, RGN: about 12 kohm from vbuf, gates settle within 15 ns of enable, light loading of the tank} -250 -160 0 0 0.2 0.2 {}
T {M1, M2: 8 fingers of 2.5 um at L = 0.13 um, enough gm to steer most of the tail with 0.35 V of tank swing} 300 -420 0 0 0.2 0.2 {}
T {MT: 30 units of MNB in bias (4 um at L = 0.5 um) for 1.4 mA, low Vdsat for headroom at 1.08 V} 300 150 0 0 0.2 0.2 {}
T {RLP, RLN: about 420 ohm, a little above 400 ohm for margin on the swing at slow and 85 C} 650 -420 0 0 0.2 0.2 {}
T {wire loads: output lines to the divider, gate nodes, tail node} 900 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=CCP model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=gp}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=p}
C {sg13g2_pr/cap_cmim.sym} 150 -300 0 0 {name=CCN model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 -330 0 1 {name=l3 lab=gn}
C {lab_pin.sym} 150 -270 0 1 {name=l4 lab=n}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RGP w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l5 lab=vbuf}
C {lab_pin.sym} 0 -170 0 1 {name=l6 lab=gp}
C {sg13g2_pr/rppd.sym} 150 -200 0 0 {name=RGN w=0.5e-6 l=23e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -230 0 1 {name=l7 lab=vbuf}
C {lab_pin.sym} 150 -170 0 1 {name=l8 lab=gn}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -100 0 0 {name=M1 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 370 -130 0 1 {name=l9 lab=outn}
C {lab_pin.sym} 330 -100 0 0 {name=l10 lab=gp}
C {lab_pin.sym} 370 -70 0 1 {name=l11 lab=src}
C {lab_pin.sym} 370 -100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -100 0 0 {name=M2 l=0.13u w=20u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 530 -100 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 570 -70 0 1 {name=l15 lab=src}
C {lab_pin.sym} 570 -100 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 80 0 0 {name=MT l=0.5u w=120u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 470 50 0 1 {name=l17 lab=src}
C {lab_pin.sym} 430 80 0 0 {name=l18 lab=nbuf}
C {lab_pin.sym} 470 110 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 470 80 0 1 {name=l20 lab=vss}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RLP w=2e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 700 -270 0 1 {name=l22 lab=outp}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RLN w=2e-6 l=3.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 800 -270 0 1 {name=l24 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 950 -60 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 950 -90 0 1 {name=l25 lab=outp}
C {lab_pin.sym} 950 -30 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 -60 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1050 -90 0 1 {name=l27 lab=outn}
C {lab_pin.sym} 1050 -30 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1150 -60 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1150 -90 0 1 {name=l29 lab=gp}
C {lab_pin.sym} 1150 -30 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1250 -60 0 0 {name=C4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1250 -90 0 1 {name=l31 lab=gn}
C {lab_pin.sym} 1250 -30 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1350 -60 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1350 -90 0 1 {name=l33 lab=p}
C {lab_pin.sym} 1350 -30 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1450 -60 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1450 -90 0 1 {name=l35 lab=n}
C {lab_pin.sym} 1450 -30 0 1 {name=l36 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1550 -60 0 0 {name=C7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1550 -90 0 1 {name=l37 lab=src}
C {lab_pin.sym} 1550 -30 0 1 {name=l38 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=p}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=n}
C {opin.sym} -300 -40 0 1 {name=p3 lab=outp}
C {opin.sym} -300 -20 0 1 {name=p4 lab=outn}
C {ipin.sym} -300 0 0 0 {name=p5 lab=nbuf}
C {ipin.sym} -300 20 0 0 {name=p6 lab=vbuf}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p8 lab=vss}
