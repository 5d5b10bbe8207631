** kirnoise_integrator on SG13G2 in the form xschem writes it, Cs as one instance of four units
.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d
*.PININFO vdd:B vss:B ibias:I vcm:I vin:I vout:O p1:I p1d:I p2:I p2d:I
xs1 vdd vss p1d vin cs_bot kirnoise_tgate_bottom
xs2 vdd vss p2d cs_bot vcm kirnoise_tgate_bottom
xs3 vdd vss p1 cs_top vcm kirnoise_tgate_top
xs4 vdd vss p2 cs_top vg kirnoise_tgate_top
XC1 cs_top cs_bot cap_cmim w=18.2e-6 l=18.2e-6 m=4
XC2 vg vout cap_cmim w=18.2e-6 l=18.2e-6 m=4
xota vdd vss ibias vcm vg vout kirnoise_ota
.ends

.subckt kirnoise_tgate_top vdd vss clk a b
*.PININFO vdd:B vss:B clk:I a:B b:B
XM1 a clk b vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1
.ends
