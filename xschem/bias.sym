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
L 4 -90 -60 -70 -60 {}
L 4 -90 -40 -70 -40 {}
L 4 70 -60 90 -60 {}
L 4 70 -40 90 -40 {}
L 4 70 -20 90 -20 {}
L 4 70 40 90 40 {}
L 4 70 60 90 60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=en dir=in}
B 5 -92.5 -42.5 -87.5 -37.5 {name=iref dir=in}
B 5 87.5 -62.5 92.5 -57.5 {name=nbias dir=out}
B 5 87.5 -42.5 92.5 -37.5 {name=nbuf dir=out}
B 5 87.5 -22.5 92.5 -17.5 {name=vbuf dir=out}
B 5 87.5 37.5 92.5 42.5 {name=vdd dir=inout}
B 5 87.5 57.5 92.5 62.5 {name=vss dir=inout}
T {en} -65 -64 0 0 0.2 0.2 {}
T {iref} -65 -44 0 0 0.2 0.2 {}
T {nbias} 65 -64 0 1 0.2 0.2 {}
T {nbuf} 65 -44 0 1 0.2 0.2 {}
T {vbuf} 65 -24 0 1 0.2 0.2 {}
T {vdd} 65 36 0 1 0.2 0.2 {}
T {vss} 65 56 0 1 0.2 0.2 {}
T {@symname} 0 -100 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
