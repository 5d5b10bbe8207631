v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 40 -60 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -46 {}
L 4 0 46 0 100 {}
L 4 -30 -100 -30 -63 {}
L 4 -52 -40 -40 -40 {}
L 4 -52 40 -40 40 {}
L 4 -46 34 -46 46 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -32.5 -102.5 -27.5 -97.5 {name=ibias dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=inp dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inn dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 40 -60 0 0 0.2 0.2 {}
T {vdd} 5 -95 0 0 0.15 0.15 {}
T {vss} 5 82 0 0 0.15 0.15 {}
T {ibias} -35 -95 0 1 0.15 0.15 {}
T {inp} -75 44 0 0 0.15 0.15 {}
T {inn} -75 -56 0 0 0.15 0.15 {}
T {out} 85 -16 0 0 0.15 0.15 {}
