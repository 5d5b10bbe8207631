v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_tgate_top, top-plate switch S3 and S4 with its local inverter} -300 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -220 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p101 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p102 lab=clk}
C {iopin.sym} -300 -100 0 0 {name=p103 lab=a}
C {iopin.sym} -300 -60 0 0 {name=p104 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1.5u
w=14u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l17 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l19 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2
l=1u
w=28u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l21 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 0 0 1 {name=l22 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 220 -30 0 0 {name=l23 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} -20 200 0 1 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 0 {name=l29 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 180 200 0 1 {name=l30 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 170 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
