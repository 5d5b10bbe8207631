v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_tgate_bottom, bottom-plate switch S2 with its local inverter} -300 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -220 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p101 lab=vss}
C {ipin.sym} -300 -140 0 0 {name=p102 lab=clk}
C {iopin.sym} -300 -100 0 0 {name=p103 lab=a}
C {iopin.sym} -300 -60 0 0 {name=p104 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=1.5u
w=36u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2
l=1u
w=72u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=a}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l9 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} -20 200 0 1 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M4
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 230 0 0 {name=l13 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 180 200 0 1 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 170 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 0 {name=l16 sig_type=std_logic lab=vdd}
