v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rppd units of 630 um below the taps (1, 3, 2) and rhigh on top, 7.1 Mohm: rhigh falls and rppd rises with temperature, so the taps rise from 0.041, 0.165 and 0.247 of vdd at -20 C to 0.050, 0.199 and 0.298 at 85 C (tt), 0.17 uA at tt and 0.26 uA at bcs, 1.32 V, 85 C} -40 -300 0 0 0.2 0.2 {}
T {g0 is vss, strapped by rsil so that the port is its own net} -40 -260 0 0 0.2 0.2 {}
T {wire loads: routing from the divider to the core's gate ports} -40 -220 0 0 0.2 0.2 {}
T {tap capacitors to vss, so that a fast supply step leaves the taps and the varactor gates where they are} 980 -140 0 0 0.2 0.2 {}
T {16 pF or more per tap, so the 16 fC drawn by a pair at start-up moves a tap by 1 mV} 980 -120 0 0 0.2 0.2 {}
T {M1 to M3: 1250 um by 4 um, 9.1 to 11.6 pF at the taps' 0.04 to 0.45 V (1.8 to 2.3 fF/um2)} 980 60 0 0 0.2 0.2 {}
T {thick oxide, because thin oxide would leak into these megohm nodes at 85 C} 980 80 0 0 0.2 0.2 {}
T {C5 to C7: 72 um square, 7.0 to 8.6 pF, to be drawn over M1 to M3, so that a tap takes about the area of a MOS capacitor alone} 980 240 0 0 0.2 0.2 {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=g0}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=g1}
C {iopin.sym} -200 -60 0 0 {name=p3 lab=g2}
C {iopin.sym} -200 -40 0 0 {name=p4 lab=g3}
C {iopin.sym} -200 -20 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=0.5e-6 l=630e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=g1}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=R2 w=0.5e-6 l=1890e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 1 {name=l3 lab=g2}
C {lab_pin.sym} 160 30 0 1 {name=l4 lab=g1}
C {sg13g2_pr/rppd.sym} 320 0 0 0 {name=R3 w=0.5e-6 l=1260e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=g3}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=g2}
C {sg13g2_pr/rhigh.sym} 480 0 0 0 {name=R4 w=0.5e-6 l=1613e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 480 30 0 1 {name=l8 lab=g3}
C {sg13g2_pr/rsil.sym} 800 0 0 0 {name=R5 w=2e-6 l=0.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=g0}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=M1 l=4u w=1250u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l12 lab=g1}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l14 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M2 l=4u w=1250u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=g2}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=M3 l=4u w=1250u ng=125 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l20 lab=g3}
C {lab_pin.sym} 1420 30 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l22 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l23 lab=g0}
C {lab_pin.sym} 1600 30 0 1 {name=l24 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 lab=g1}
C {lab_pin.sym} 1700 30 0 1 {name=l26 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l27 lab=g2}
C {lab_pin.sym} 1800 30 0 1 {name=l28 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 0 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l29 lab=g3}
C {lab_pin.sym} 1900 30 0 1 {name=l30 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1000 180 0 0 {name=C5 model=cap_cmim w=72.0e-6 l=72.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 150 0 1 {name=l31 lab=g1}
C {lab_pin.sym} 1000 210 0 1 {name=l32 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 180 0 0 {name=C6 model=cap_cmim w=72.0e-6 l=72.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 150 0 1 {name=l33 lab=g2}
C {lab_pin.sym} 1200 210 0 1 {name=l34 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 180 0 0 {name=C7 model=cap_cmim w=72.0e-6 l=72.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 150 0 1 {name=l35 lab=g3}
C {lab_pin.sym} 1400 210 0 1 {name=l36 lab=vss}
