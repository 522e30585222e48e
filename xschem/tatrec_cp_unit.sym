v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 4 -140 -40 -120 -40 {}
T {up} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=up dir=in}
L 4 -140 0 -120 0 {}
T {dn} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=dn dir=in}
L 4 -140 40 -120 40 {}
T {cp_en} -115 36 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=cp_en dir=in}
L 4 0 -100 0 -80 {}
T {pbias} -14 -76 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=pbias dir=in}
L 4 80 -100 80 -80 {}
T {vcasp} 66 -76 0 0 0.2 0.2 {}
B 5 77.5 -102.5 82.5 -97.5 {name=vcasp dir=in}
L 4 0 80 0 100 {}
T {nbias} -14 64 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=nbias dir=in}
L 4 80 80 80 100 {}
T {vcasn} 66 64 0 0 0.2 0.2 {}
B 5 77.5 97.5 82.5 102.5 {name=vcasn dir=in}
L 4 120 -20 140 -20 {}
T {ctl} 115 -24 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=ctl dir=out}
L 4 120 20 140 20 {}
T {pump_dump} 115 16 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=pump_dump dir=out}
L 4 -80 -100 -80 -80 {}
T {vdd} -94 -76 0 0 0.2 0.2 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 80 -80 100 {}
T {vss} -94 64 0 0 0.2 0.2 {}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
T {@symname} -50 -4 0 0 0.2 0.2 {}
T {@name} -50 -24 0 0 0.2 0.2 {}
