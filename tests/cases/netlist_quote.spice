** a netlist whose quoted expression never ends
.subckt small vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 ad='int((nf+1)/2) * W
.ends
