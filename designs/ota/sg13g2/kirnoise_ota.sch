v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota, two-stage Miller OTA with a cascoded second stage and a class-AB sink (SG13G2)} -700 -520 0 0 0.5 0.5 {}
T {Rz = XR1 (rsil, rises with temperature as 1/gm_II does) + XR2 (rppd). Rb = XR3, Cb = XC2, Cc = XC1.} -700 -470 0 0 0.3 0.3 {}
C {iopin.sym} -700 -400 0 0 {name=p100 lab=vdd}
C {iopin.sym} -700 -360 0 0 {name=p101 lab=vss}
C {ipin.sym} -700 -320 0 0 {name=p102 lab=ibias}
C {ipin.sym} -700 -280 0 0 {name=p103 lab=inp}
C {ipin.sym} -700 -240 0 0 {name=p104 lab=inn}
C {opin.sym} -700 -200 0 0 {name=p105 lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 -40 0 0 {name=M1
l=2u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -240 -70 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 -40 0 1 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -240 -10 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -240 -40 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -40 0 0 {name=M2
l=2u
w=120u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -70 0 0 {name=l5 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 -40 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -10 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -40 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -260 0 0 {name=M3
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -240 -230 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} -280 -260 0 1 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} -240 -290 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -240 -260 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 0 {name=M4
l=0.5u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l13 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 -260 0 1 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -290 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -260 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 240 0 0 {name=M5
l=1u
w=112u
ng=14
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -100 210 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} -140 240 0 1 {name=l18 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 270 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 240 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 240 0 0 {name=M8
l=1u
w=8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -460 210 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -500 240 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -460 270 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -460 240 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -360 0 0 {name=M6
l=0.5u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -330 0 0 {name=l25 sig_type=std_logic lab=stack}
C {lab_pin.sym} 300 -360 0 1 {name=l26 sig_type=std_logic lab=o1}
C {lab_pin.sym} 340 -390 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -360 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -200 0 0 {name=M14
l=0.5u
w=120u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -170 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 -200 0 1 {name=l30 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 -230 0 0 {name=l31 sig_type=std_logic lab=stack}
C {lab_pin.sym} 340 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 40 0 0 {name=M9
l=0.5u
w=160u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 10 0 0 {name=l33 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 40 0 1 {name=l34 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 340 70 0 0 {name=l35 sig_type=std_logic lab=sink}
C {lab_pin.sym} 340 40 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 240 0 0 {name=M7
l=1u
w=80u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 210 0 0 {name=l37 sig_type=std_logic lab=sink}
C {lab_pin.sym} 300 240 0 1 {name=l38 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 340 270 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 240 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 240 0 0 {name=M13
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 210 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 240 0 1 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 660 270 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 240 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -260 0 0 {name=M12
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -230 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -260 0 1 {name=l46 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 -290 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -260 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -260 0 0 {name=M11
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 900 -230 0 0 {name=l49 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 860 -260 0 1 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 900 -290 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 -260 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 240 0 0 {name=M10
l=0.5u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 900 210 0 0 {name=l53 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 860 240 0 1 {name=l54 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 900 270 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 900 240 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/rsil.sym} 1120 -260 0 0 {name=R1
w=0.5u
l=30u
model=rsil
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 -290 0 0 {name=l57 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1120 -230 0 0 {name=l58 sig_type=std_logic lab=rz_mid}
C {sg13g2_pr/rppd.sym} 1120 -140 0 0 {name=R2
w=2u
l=1u
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1120 -170 0 0 {name=l59 sig_type=std_logic lab=rz_mid}
C {lab_pin.sym} 1120 -110 0 0 {name=l60 sig_type=std_logic lab=z}
C {sg13g2_pr/cap_cmim.sym} 1120 -20 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1120 -50 0 0 {name=l61 sig_type=std_logic lab=z}
C {lab_pin.sym} 1120 10 0 0 {name=l62 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1320 -140 0 0 {name=C2
model=cap_cmim
w=22.36u
l=22.36u
m=4
spiceprefix=X
}
C {lab_pin.sym} 1320 -170 0 0 {name=l63 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1320 -110 0 0 {name=l64 sig_type=std_logic lab=o1}
C {sg13g2_pr/rhigh.sym} 1520 -140 0 0 {name=R3
w=0.5u
l=24u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1520 -170 0 0 {name=l65 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1520 -110 0 0 {name=l66 sig_type=std_logic lab=sink_gate}
