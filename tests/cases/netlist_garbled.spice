** a netlist with one garbled parameter on its third line
.subckt small vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W= nf=2 m=1
.ends
