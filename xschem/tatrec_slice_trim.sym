v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -110 50 -110 {}
L 4 -50 110 50 110 {}
L 4 -50 -110 -50 110 {}
L 4 50 -110 50 110 {}
L 4 0 -130 0 -110 {}
T {mid} 4 -105 0 0 0.2 0.2 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=mid dir=inout}
L 4 -70 -75 -50 -75 {}
T {cap0} -45 -79 0 0 0.2 0.2 {}
B 5 -72.5 -77.5 -67.5 -72.5 {name=cap0 dir=in}
L 4 -70 -45 -50 -45 {}
T {cap1} -45 -49 0 0 0.2 0.2 {}
B 5 -72.5 -47.5 -67.5 -42.5 {name=cap1 dir=in}
L 4 -70 -15 -50 -15 {}
T {cap2} -45 -19 0 0 0.2 0.2 {}
B 5 -72.5 -17.5 -67.5 -12.5 {name=cap2 dir=in}
L 4 -70 15 -50 15 {}
T {cap3} -45 11 0 0 0.2 0.2 {}
B 5 -72.5 12.5 -67.5 17.5 {name=cap3 dir=in}
L 4 -70 45 -50 45 {}
T {cap4} -45 41 0 0 0.2 0.2 {}
B 5 -72.5 42.5 -67.5 47.5 {name=cap4 dir=in}
L 4 -70 75 -50 75 {}
T {cap5} -45 71 0 0 0.2 0.2 {}
B 5 -72.5 72.5 -67.5 77.5 {name=cap5 dir=in}
L 4 0 110 0 130 {}
T {vss} 4 90 0 0 0.2 0.2 {}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
T {@symname} -45 -145 0 0 0.2 0.2 {}
T {@name} -45 135 0 0 0.2 0.2 {}
