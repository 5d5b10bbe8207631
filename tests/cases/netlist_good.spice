** a small block in the form xschem writes, for the netlist reader's tests
.subckt small vdd vss in out
*.PININFO vdd:B vss:B in:I out:O
XM1 out in vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' nrd='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=8.4 nf=4 ad="'expression in double quotes'"
+ mult=2
+ m=2
XR1 out mid vss sky130_fd_pr__res_high_po_0p35 L=3.5 mult=1 m=1
XC1 mid vss sky130_fd_pr__cap_mim_m3_1 W=10 L=12.5 MF=3 m=3
.ends
