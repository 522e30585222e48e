v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 -90 0 -70 0 {}
T {off} -65 -4 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=off dir=in}
L 4 70 -20 90 -20 {}
T {c} 65 -24 0 1 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=c dir=out}
L 4 70 20 90 20 {}
T {d} 65 16 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=d dir=out}
L 4 30 -80 30 -60 {}
T {vdd} 34 -56 0 0 0.2 0.2 {}
B 5 27.5 -82.5 32.5 -77.5 {name=vdd dir=inout}
L 4 30 60 30 80 {}
T {vss} 34 44 0 0 0.2 0.2 {}
B 5 27.5 77.5 32.5 82.5 {name=vss dir=inout}
T {@symname} -70 -82 0 0 0.2 0.2 {}
T {@name} -70 65 0 0 0.2 0.2 {}
