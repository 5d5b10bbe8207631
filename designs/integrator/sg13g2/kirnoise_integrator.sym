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
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -40 -120 -40 -100 {}
L 4 0 -120 0 -100 {}
L 4 40 -120 40 -100 {}
L 4 0 100 0 120 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 20 -80 20 {}
B 5 -42.5 -122.5 -37.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
B 5 37.5 -122.5 42.5 -117.5 {name=ibias dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vcm dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=p1 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=p1d dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=p2 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=p2d dir=in}
T {@symname} -60 -20 0 0 0.2 0.2 {}
T {@name} 84 -96 0 0 0.2 0.2 {}
T {vdd} -37 -96 0 0 0.15 0.15 {}
T {vcm} 3 -96 0 0 0.15 0.15 {}
T {ibias} 43 -96 0 0 0.15 0.15 {}
T {vss} 3 84 0 0 0.15 0.15 {}
T {vin} -76 -66 0 0 0.15 0.15 {}
T {vout} 50 -6 0 0 0.15 0.15 {}
T {p1} -76 14 0 0 0.15 0.15 {}
T {p1d} -76 34 0 0 0.15 0.15 {}
T {p2} -76 54 0 0 0.15 0.15 {}
T {p2d} -76 74 0 0 0.15 0.15 {}
