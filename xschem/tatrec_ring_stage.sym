v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 4 -120 -20 -100 -20 {}
T {inp} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=inp dir=in}
L 4 -120 20 -100 20 {}
T {inn} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=inn dir=in}
L 4 100 -20 120 -20 {}
T {outp} 95 -26 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
L 4 100 20 120 20 {}
T {outn} 95 14 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
L 4 -40 60 -40 80 {}
T {ctl} -40 44 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 77.5 -37.5 82.5 {name=ctl dir=in}
L 4 -40 -80 -40 -60 {}
T {rbp} -40 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -42.5 -82.5 -37.5 -77.5 {name=rbp dir=in}
L 4 40 -80 40 -60 {}
T {vdd} 40 -56 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 -82.5 42.5 -77.5 {name=vdd dir=inout}
L 4 40 60 40 80 {}
T {vss} 40 44 0 0 0.2 0.2 {hcenter=true}
B 5 37.5 77.5 42.5 82.5 {name=vss dir=inout}
L 4 -15 -15 -15 15 {}
L 4 -15 -15 11 0 {}
L 4 -15 15 11 0 {}
A 4 15 0 4 0 360 {}
T {@name} 0 -38 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 22 0 0 0.2 0.2 {hcenter=true}
