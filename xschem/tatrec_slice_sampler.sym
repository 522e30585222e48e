v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 -100 200 -100 {}
L 4 -200 100 200 100 {}
L 4 -200 -100 -200 100 {}
L 4 200 -100 200 100 {}
L 4 -220 -60 -200 -60 {}
T {inp} -195 -64 0 0 0.2 0.2 {}
B 5 -222.5 -62.5 -217.5 -57.5 {name=inp dir=in}
L 4 -220 -20 -200 -20 {}
T {inn} -195 -24 0 0 0.2 0.2 {}
B 5 -222.5 -22.5 -217.5 -17.5 {name=inn dir=in}
L 4 -220 20 -200 20 {}
T {clk} -195 16 0 0 0.2 0.2 {}
B 5 -222.5 17.5 -217.5 22.5 {name=clk dir=in}
L 4 140 -120 140 -100 {}
T {latch} 136 -95 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=latch dir=out}
L 4 -140 -120 -140 -100 {}
T {latch_b} -136 -95 0 0 0.2 0.2 {}
B 5 -142.5 -122.5 -137.5 -117.5 {name=latch_b dir=out}
L 4 160 100 160 120 {}
T {mid} 156 80 0 1 0.2 0.2 {}
B 5 157.5 117.5 162.5 122.5 {name=mid dir=inout}
L 4 -160 100 -160 120 {}
T {mid_b} -156 80 0 0 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=mid_b dir=inout}
L 4 0 100 0 120 {}
T {tail} 4 80 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=tail dir=inout}
L 4 200 -40 220 -40 {}
T {vdd} 195 -44 0 1 0.2 0.2 {}
B 5 217.5 -42.5 222.5 -37.5 {name=vdd dir=inout}
L 4 200 40 220 40 {}
T {vss} 195 36 0 1 0.2 0.2 {}
B 5 217.5 37.5 222.5 42.5 {name=vss dir=inout}
T {STRONGARM CORE} -75 -40 0 0 0.25 0.25 {}
T {@symname} -75 -5 0 0 0.2 0.2 {}
T {@name} -75 20 0 0 0.2 0.2 {}
