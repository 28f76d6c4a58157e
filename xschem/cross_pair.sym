v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 60 -30 80 -30 {}
L 4 60 -10 80 -10 {}
L 4 -80 10 -60 10 {}
L 4 60 30 80 30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=p dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=n dir=inout}
B 5 -82.5 7.5 -77.5 12.5 {name=nbias dir=in}
B 5 77.5 27.5 82.5 32.5 {name=vss dir=inout}
T {p} 55 -34 0 1 0.2 0.2 {}
T {n} 55 -14 0 1 0.2 0.2 {}
T {nbias} -55 6 0 0 0.2 0.2 {}
T {vss} 55 26 0 1 0.2 0.2 {}
T {@symname} 0 -70 0 0 0.2 0.2 {hcenter=true}
T {@name} 0 55 0 0 0.2 0.2 {hcenter=true}
