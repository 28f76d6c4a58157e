v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 80 -60 100 -60 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 80 60 100 60 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 97.5 -62.5 102.5 -57.5 {name=g0 dir=inout}
B 5 97.5 -22.5 102.5 -17.5 {name=g1 dir=inout}
B 5 97.5 17.5 102.5 22.5 {name=g2 dir=inout}
B 5 97.5 57.5 102.5 62.5 {name=g3 dir=inout}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {g0} 75 -67.5 0 1 0.2 0.2 {}
T {g1} 75 -27.5 0 1 0.2 0.2 {}
T {g2} 75 12.5 0 1 0.2 0.2 {}
T {g3} 75 52.5 0 1 0.2 0.2 {}
T {vdd} -10 -77.5 0 0 0.2 0.2 {}
T {vss} -10 57.5 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 85 0 0 0.2 0.2 {}
