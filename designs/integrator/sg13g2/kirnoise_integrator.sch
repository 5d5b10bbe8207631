v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator, stray-insensitive non-inverting integrator (SG13G2)} -300 -420 0 0 0.5 0.5 {}
T {Cs} 220 -10 0 0 0.3 0.3 {}
T {Cf} 420 -260 0 0 0.3 0.3 {}
C {iopin.sym} -300 -340 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p101 lab=vss}
C {ipin.sym} -300 -260 0 0 {name=p102 lab=ibias}
C {ipin.sym} -300 -220 0 0 {name=p103 lab=vcm}
C {ipin.sym} -300 -180 0 0 {name=p104 lab=vin}
C {opin.sym} -300 -140 0 0 {name=p105 lab=vout}
C {ipin.sym} -300 -100 0 0 {name=p106 lab=p1}
C {ipin.sym} -300 -60 0 0 {name=p107 lab=p1d}
C {ipin.sym} -300 -20 0 0 {name=p108 lab=p2}
C {ipin.sym} -300 20 0 0 {name=p109 lab=p2d}
C {kirnoise_bootstrap.sym} 0 200 0 0 {name=xs1}
C {lab_pin.sym} -30 160 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 240 0 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 160 0 0 {name=l89 sig_type=std_logic lab=p1d}
C {lab_pin.sym} -60 200 0 1 {name=l90 sig_type=std_logic lab=vin}
C {lab_pin.sym} 60 200 0 0 {name=l91 sig_type=std_logic lab=cs_bot}
C {kirnoise_tgate_bottom.sym} 0 400 0 0 {name=xs2}
C {lab_pin.sym} -30 360 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 440 0 0 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 360 0 0 {name=l94 sig_type=std_logic lab=p2d}
C {lab_pin.sym} -60 400 0 1 {name=l95 sig_type=std_logic lab=cs_bot}
C {lab_pin.sym} 60 400 0 0 {name=l96 sig_type=std_logic lab=vcm}
C {kirnoise_tgate_top.sym} 300 200 0 0 {name=xs3}
C {lab_pin.sym} 270 160 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 240 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 160 0 0 {name=l99 sig_type=std_logic lab=p1}
C {lab_pin.sym} 240 200 0 1 {name=l100 sig_type=std_logic lab=cs_top}
C {lab_pin.sym} 360 200 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {kirnoise_tgate_top.sym} 300 400 0 0 {name=xs4}
C {lab_pin.sym} 270 360 0 1 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 440 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 360 0 0 {name=l104 sig_type=std_logic lab=p2}
C {lab_pin.sym} 240 400 0 1 {name=l105 sig_type=std_logic lab=cs_top}
C {lab_pin.sym} 360 400 0 0 {name=l106 sig_type=std_logic lab=vg}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=12.91u
l=12.91u
m=8
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l107 sig_type=std_logic lab=cs_top}
C {lab_pin.sym} 200 30 0 0 {name=l108 sig_type=std_logic lab=cs_bot}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=C2
model=cap_cmim
w=12.91u
l=12.91u
m=8
spiceprefix=X
}
C {lab_pin.sym} 400 -280 0 0 {name=l109 sig_type=std_logic lab=vg}
C {lab_pin.sym} 400 -220 0 0 {name=l110 sig_type=std_logic lab=vout}
C {kirnoise_ota.sym} 600 0 0 0 {name=xota}
C {lab_pin.sym} 600 -100 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 600 100 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 -100 0 1 {name=l113 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 40 0 1 {name=l114 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 520 -40 0 1 {name=l115 sig_type=std_logic lab=vg}
C {lab_pin.sym} 700 0 0 0 {name=l116 sig_type=std_logic lab=vout}
