* kirnoise_integrator in the form Magic extracts it with wire resistance, four units of Cs
.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d
X2 cs_top__label8xt9 cs_bot__label4xt17 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X5 vss__label11xt3 vss__label11xt4 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X20 vcm__label5xt8 p2d__label1xt2 cs_bot__label4xt22 vss__label11xt144 sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5
X53 cs_top__label8xt11 cs_bot__label4xt15 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X64 cs_top__label8xt12 cs_bot__label4xt14 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
X82 cs_top__label8xt2 p1__label2xt1 vcm__label5xt11 vss__label11xt166 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X100 cs_top__label8xt14 cs_bot__label4xt12 sky130_fd_pr__cap_mim_m3_1 l=11.03 w=11.03
Rw289 cs_top cs_top__label8xn3 6.27163
Rw290 cs_top__label8xn3 cs_top__label8xt9 9.93228
Rw291 cs_top__label8xn3 cs_top__label8xt2 10.3259
Rw434 cs_bot cs_bot__label4xn1 1079.1
Rw437 cs_bot__label4xn1 cs_bot__label4xt22 409.48
Cw0 cs_bot__label4xn1 cs_top__label8xn2 2.53725e-14
Cw24 cs_bot__label4xt12 cs_top__label8xt12 2.53725e-14
.ends kirnoise_integrator
