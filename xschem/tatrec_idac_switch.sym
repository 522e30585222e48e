v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
L 4 -80 -40 -60 -40 {}
T {vcas} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vcas dir=in}
L 4 -80 0 -60 0 {}
T {c} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=c dir=in}
L 4 -80 40 -60 40 {}
T {d} -55 36 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=d dir=in}
L 4 0 -80 0 -60 {}
T {source} 4 -56 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=source dir=inout}
L 4 60 0 80 0 {}
T {common} 55 -4 0 1 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=common dir=inout}
L 4 30 60 30 80 {}
T {ctl} 34 44 0 0 0.2 0.2 {}
B 5 27.5 77.5 32.5 82.5 {name=ctl dir=out}
L 4 -30 60 -30 80 {}
T {dump} -26 44 0 0 0.2 0.2 {}
B 5 -32.5 77.5 -27.5 82.5 {name=dump dir=out}
L 4 60 -40 80 -40 {}
T {vdd} 55 -44 0 1 0.2 0.2 {}
B 5 77.5 -42.5 82.5 -37.5 {name=vdd dir=inout}
T {@symname} 6 -80 0 0 0.2 0.2 {}
T {@name} -35 8 0 0 0.2 0.2 {}
T {m=@m} -35 22 0 0 0.25 0.25 {}
