v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=set_n dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=reset_n dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=q dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {set_n} -55 -24 0 0 0.2 0.2 {}
T {reset_n} -55 16 0 0 0.2 0.2 {}
T {q} 55 -24 0 1 0.2 0.2 {}
T {vdd} 4 -36 0 0 0.2 0.2 {}
T {vss} 4 24 0 0 0.2 0.2 {}
T {@name} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@symname} -6 -56 0 1 0.15 0.15 {}
