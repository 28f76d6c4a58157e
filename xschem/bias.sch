v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MI: diode for the 50 uA reference, one 1.25 um finger at L = 0.18 um, the unit of the tail's 44 fingers, so 2.2 mA} -200 90 0 0 0.2 0.2 {}
T {ratio 44, not 55, holds the pair's gate-bulk peak at fast to 1.628 V against the 1.65 V rating (device_stress in signoff run)} -200 110 0 0 0.2 0.2 {}
T {R1: about 10 kohm, filters the mirror noise with the tail gate and keeps iref apart from MD1} 100 -380 0 0 0.2 0.2 {}
T {MN2: same as MI, copies the reference into the PMOS mirror} 200 90 0 0 0.2 0.2 {}
T {MP1, MP2: 16 um at L = 0.5 um, 1:1, wide for a low Vsg so MN2 keeps its Vds at slow} 200 -330 0 0 0.2 0.2 {}
T {sources on vbuf, so the mirror's 100 uA sets vbuf below vdd through RV and MPS} 200 -310 0 0 0.2 0.2 {}
T {MNB: one unit of the buffer tail (4 um at L = 0.5 um), diode for nbuf} 560 90 0 0 0.2 0.2 {}
T {MPS: supply switch of the mirror, L = 0.3 um for low leakage when off} 900 -400 0 0 0.2 0.2 {}
T {RV: about 0.7 kohm, puts vbuf about 0.12 V below vdd, which keeps the buffer pair and tail saturated at slow} 900 -380 0 0 0.2 0.2 {}
T {MD1, MD2, MD3: pull-downs of nbias, nbuf and vbuf while en is low} 900 90 0 0 0.2 0.2 {}
T {MD1 is wider because it also sinks iref through R1} 900 110 0 0 0.2 0.2 {}
T {MPI, MNI: enable inverter, small because it drives gates only, NMOS at L = 0.13 um for the least leakage} -200 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI l=0.18u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/rppd.sym} 100 -250 0 0 {name=R1 w=0.5e-6 l=19.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -280 0 1 {name=l5 lab=iref}
C {lab_pin.sym} 100 -220 0 1 {name=l6 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MN2 l=0.18u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l7 lab=pg}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 320 30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MP1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l11 lab=vbuf}
C {lab_pin.sym} 280 -200 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 320 -170 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MP2 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l15 lab=vbuf}
C {lab_pin.sym} 580 -200 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 620 -170 0 1 {name=l17 lab=nbuf}
C {lab_pin.sym} 620 -200 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l19 lab=nbuf}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=nbuf}
C {lab_pin.sym} 620 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=MPS l=0.3u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 920 -270 0 1 {name=l25 lab=vt}
C {lab_pin.sym} 920 -300 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 -180 0 0 {name=RV w=1e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -210 0 1 {name=l27 lab=vt}
C {lab_pin.sym} 900 -150 0 1 {name=l28 lab=vbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MD1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=nbias}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 0 0 0 {name=MD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -30 0 1 {name=l33 lab=nbuf}
C {lab_pin.sym} 1030 0 0 0 {name=l34 lab=enb}
C {lab_pin.sym} 1070 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1070 0 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l37 lab=vbuf}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=enb}
C {lab_pin.sym} 1220 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -300 0 0 {name=MPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -120 -300 0 0 {name=l42 lab=en}
C {lab_pin.sym} -80 -270 0 1 {name=l43 lab=enb}
C {lab_pin.sym} -80 -300 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -180 0 0 {name=MNI l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 -210 0 1 {name=l45 lab=enb}
C {lab_pin.sym} -120 -180 0 0 {name=l46 lab=en}
C {lab_pin.sym} -80 -150 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -80 -180 0 1 {name=l48 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p1 lab=en}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=iref}
C {opin.sym} -300 -40 0 1 {name=p3 lab=nbias}
C {opin.sym} -300 -20 0 1 {name=p4 lab=nbuf}
C {opin.sym} -300 0 0 1 {name=p5 lab=vbuf}
C {iopin.sym} -300 20 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
