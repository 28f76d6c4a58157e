v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -80 70 -80 {}
L 4 -70 80 70 80 {}
L 4 -70 -80 -70 80 {}
L 4 70 -80 70 80 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
B 5 87.5 -62.5 92.5 -57.5 {name=p dir=inout}
B 5 87.5 -42.5 92.5 -37.5 {name=n dir=inout}
B 5 -92.5 -22.5 -87.5 -17.5 {name=b0 dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=b1 dir=in}
B 5 -92.5 17.5 -87.5 22.5 {name=en dir=in}
B 5 87.5 37.5 92.5 42.5 {name=vdd dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=vss dir=inout}
T {p} 65 -64 0 1 0.2 0.2 {}
T {n} 65 -44 0 1 0.2 0.2 {}
T {b0} -65 -24 0 0 0.2 0.2 {}
T {b1} -65 -4 0 0 0.2 0.2 {}
T {en} -65 16 0 0 0.2 0.2 {}
T {vdd} 65 36 0 1 0.2 0.2 {}
T {vss} 65 56 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
