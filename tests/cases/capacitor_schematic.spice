** kirnoise_integrator in the form xschem writes it, Cs as one instance of eight units
.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d
*.PININFO vdd:B vss:B ibias:I vcm:I vin:I vout:O p1:I p1d:I p2:I p2d:I
xs1 vdd vss p1d vin cs_bot kirnoise_tgate_bottom
xs2 vdd vss p2d cs_bot vcm kirnoise_tgate_bottom
xs3 vdd vss p1 cs_top vcm kirnoise_tgate_top
xs4 vdd vss p2 cs_top vg kirnoise_tgate_top
XC1 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8 m=8
XC2 vg vout sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=8 m=8
xota vdd vss ibias vcm vg vout kirnoise_ota
.ends

.subckt kirnoise_tgate_top vdd vss clk a b
*.PININFO vdd:B vss:B clk:I a:B b:B
XM1 a clk b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
.ends
