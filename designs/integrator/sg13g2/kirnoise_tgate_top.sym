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
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 -30 -40 -30 -20 {}
L 4 0 20 0 40 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=clk dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
T {@symname} -36 -6 0 0 0.15 0.15 {}
T {@name} 42 -36 0 0 0.2 0.2 {}
T {a} -36 2 0 0 0.15 0.15 {}
T {b} 28 2 0 0 0.15 0.15 {}
T {clk} 4 -36 0 0 0.15 0.15 {}
T {vdd} -28 -36 0 1 0.15 0.15 {}
