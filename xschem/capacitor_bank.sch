v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CF: fixed capacitor, 27.55 by 25.4 um for about 1.05 pF, which with the drawn wiring puts the band in code 0 at slow, code 1 at tt and code 3 at fast} -250 -480 0 0 0.2 0.2 {}
T {C0P, C0N: 11.55 um square for a differential step of about 0.07 pF, C1P, C1N: 16.60 um square for about 0.15 pF, a code step of 35 to 53 MHz on the extracted core (coverage bench estimates, every corner at -20 and 85 C)} -250 -460 0 0 0.2 0.2 {}
T {top plate (PLUS) on the switch node to keep the off capacitance small} -250 -440 0 0 0.2 0.2 {}
T {MS0: 39 fingers, MS1: 79 fingers of 2 um at L = 0.13 um, series-branch Q of 40 or more at 2.4 GHz when on, also at slow} 300 -120 0 0 0.2 0.2 {}
T {odd finger counts give both switch nodes the same junction area} 300 -100 0 0 0.2 0.2 {}
T {R0P to R1N: about 14 kohm, small loss in the tank when the bit is clear, bit 1 settles within 100 ns of enable} 300 230 0 0 0.2 0.2 {}
T {MPE, MNE: enable inverter; NOR gates (MPA, MPB, MNA, MNB) take x0 and x1 high only for a clear bit while en is high} -250 330 0 0 0.2 0.2 {}
T {NMOS at L = 0.13 um and PMOS at L = 0.3 um for the least leakage at fast and 85 C, PMOS wide for fast settling} -250 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -300 0 0 {name=CF model=cap_cmim w=27.55e-6 l=25.4e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -150 -330 0 1 {name=l1 lab=p}
C {lab_pin.sym} -150 -270 0 1 {name=l2 lab=n}
C {sg13g2_pr/cap_cmim.sym} 0 -300 0 0 {name=C0P model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l3 lab=s0p}
C {lab_pin.sym} 0 -270 0 1 {name=l4 lab=p}
C {sg13g2_pr/cap_cmim.sym} 100 -300 0 0 {name=C0N model=cap_cmim w=11.55e-6 l=11.55e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -330 0 1 {name=l5 lab=s0n}
C {lab_pin.sym} 100 -270 0 1 {name=l6 lab=n}
C {sg13g2_pr/cap_cmim.sym} 250 -300 0 0 {name=C1P model=cap_cmim w=16.60e-6 l=16.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 -330 0 1 {name=l7 lab=s1p}
C {lab_pin.sym} 250 -270 0 1 {name=l8 lab=p}
C {sg13g2_pr/cap_cmim.sym} 350 -300 0 0 {name=C1N model=cap_cmim w=16.60e-6 l=16.60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -330 0 1 {name=l9 lab=s1n}
C {lab_pin.sym} 350 -270 0 1 {name=l10 lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 -50 0 0 {name=MS0 l=0.13u w=78u ng=39 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 70 -80 0 1 {name=l11 lab=s0p}
C {lab_pin.sym} 30 -50 0 0 {name=l12 lab=b0}
C {lab_pin.sym} 70 -20 0 1 {name=l13 lab=s0n}
C {lab_pin.sym} 70 -50 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -50 0 0 {name=MS1 l=0.13u w=158u ng=79 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -80 0 1 {name=l15 lab=s1p}
C {lab_pin.sym} 280 -50 0 0 {name=l16 lab=b1}
C {lab_pin.sym} 320 -20 0 1 {name=l17 lab=s1n}
C {lab_pin.sym} 320 -50 0 1 {name=l18 lab=vss}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=R0P w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 0 1 {name=l19 lab=s0p}
C {lab_pin.sym} 0 180 0 1 {name=l20 lab=x0}
C {sg13g2_pr/rppd.sym} 100 150 0 0 {name=R0N w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 120 0 1 {name=l21 lab=s0n}
C {lab_pin.sym} 100 180 0 1 {name=l22 lab=x0}
C {sg13g2_pr/rppd.sym} 250 150 0 0 {name=R1P w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 250 120 0 1 {name=l23 lab=s1p}
C {lab_pin.sym} 250 180 0 1 {name=l24 lab=x1}
C {sg13g2_pr/rppd.sym} 350 150 0 0 {name=R1N w=0.5e-6 l=28e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 120 0 1 {name=l25 lab=s1n}
C {lab_pin.sym} 350 180 0 1 {name=l26 lab=x1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=MPE l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -250 0 0 {name=l28 lab=en}
C {lab_pin.sym} 620 -220 0 1 {name=l29 lab=enb}
C {lab_pin.sym} 620 -250 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -130 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -160 0 1 {name=l31 lab=enb}
C {lab_pin.sym} 580 -130 0 0 {name=l32 lab=en}
C {lab_pin.sym} 620 -100 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 -130 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -250 0 0 {name=MPA0 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -280 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 730 -250 0 0 {name=l36 lab=enb}
C {lab_pin.sym} 770 -220 0 1 {name=l37 lab=m0}
C {lab_pin.sym} 770 -250 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -130 0 0 {name=MPB0 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 -160 0 1 {name=l39 lab=m0}
C {lab_pin.sym} 730 -130 0 0 {name=l40 lab=b0}
C {lab_pin.sym} 770 -100 0 1 {name=l41 lab=x0}
C {lab_pin.sym} 770 -130 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MNA0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l43 lab=x0}
C {lab_pin.sym} 680 0 0 0 {name=l44 lab=b0}
C {lab_pin.sym} 720 30 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 720 0 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNB0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l47 lab=x0}
C {lab_pin.sym} 780 0 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 820 30 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -250 0 0 {name=MPA1 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 880 -250 0 0 {name=l52 lab=enb}
C {lab_pin.sym} 920 -220 0 1 {name=l53 lab=m1}
C {lab_pin.sym} 920 -250 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -130 0 0 {name=MPB1 l=0.3u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -160 0 1 {name=l55 lab=m1}
C {lab_pin.sym} 880 -130 0 0 {name=l56 lab=b1}
C {lab_pin.sym} 920 -100 0 1 {name=l57 lab=x1}
C {lab_pin.sym} 920 -130 0 1 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNA1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l59 lab=x1}
C {lab_pin.sym} 880 0 0 0 {name=l60 lab=b1}
C {lab_pin.sym} 920 30 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNB1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l63 lab=x1}
C {lab_pin.sym} 980 0 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 1020 30 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l66 lab=vss}
C {iopin.sym} -300 -80 0 0 {name=p1 lab=p}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=n}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=b0}
C {ipin.sym} -300 -20 0 0 {name=p4 lab=b1}
C {ipin.sym} -300 0 0 0 {name=p5 lab=en}
C {iopin.sym} -300 20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
