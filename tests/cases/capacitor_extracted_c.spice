* kirnoise_integrator in the form Magic extracts it with capacitance only
.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d
X2 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X5 vss vss sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X20 vcm p2d cs_bot vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X23 vg vout sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X53 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X82 cs_top p1 vcm vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
Cw0 cs_bot cs_top 1.0149e-13
Cw4 cs_bot vcm 1.06018e-14
Cw20 cs_top vss 3.26566e-14
.ends kirnoise_integrator
