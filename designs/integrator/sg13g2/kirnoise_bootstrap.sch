v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_bootstrap, input switch S1 with its gate held at a + vdd while clk is high} -300 -600 0 0 0.5 0.5 {}
T {XC1 charges to vdd while clk is low and lifts the gate of XM1 by it while clk is high.} -300 -550 0 0 0.3 0.3 {}
T {At turn-on XM7 pulls drive to bottom and XM5 charges gate from top while XM3 still holds bottom at 0.} -300 -520 0 0 0.3 0.3 {}
T {Then clk_bar falls and XM2 and XM10 bring bottom up to a.} -300 -490 0 0 0.3 0.3 {}
T {At turn-off clk_bar pulls bottom to 0 while gate follows top through XM5.} -300 -460 0 0 0.3 0.3 {}
T {When late falls, XM6 and XM16 raise drive and XM9 discharges gate into bottom.} -300 -430 0 0 0.3 0.3 {}
T {XM11 is weak and long so that clk_bar falls after gate is charged, or bottom would dip below 0.} -300 -400 0 0 0.3 0.3 {}
T {XM15 is the gate capacitor that delays late, so that drive rises only after bottom has reached 0.} -300 -370 0 0 0.3 0.3 {}
C {iopin.sym} -300 -300 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p101 lab=vss}
C {ipin.sym} -300 -220 0 0 {name=p102 lab=clk}
C {iopin.sym} -300 -180 0 0 {name=p103 lab=a}
C {iopin.sym} -300 -140 0 0 {name=p104 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=0.13u
w=24u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l33 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 1 {name=l34 sig_type=std_logic lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l35 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 1 {name=l38 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l39 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 220 0 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3
l=0.13u
w=16u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l41 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 380 0 0 1 {name=l42 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 420 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 1 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 30 0 0 {name=l47 sig_type=std_logic lab=top}
C {lab_pin.sym} 620 0 0 0 {name=l48 sig_type=std_logic lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l49 sig_type=std_logic lab=top}
C {lab_pin.sym} 780 0 0 1 {name=l50 sig_type=std_logic lab=drive}
C {lab_pin.sym} 820 30 0 0 {name=l51 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 0 0 0 {name=l52 sig_type=std_logic lab=top}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M6
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 1 {name=l54 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 0 {name=l55 sig_type=std_logic lab=pull}
C {lab_pin.sym} 20 200 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M7
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 170 0 0 {name=l57 sig_type=std_logic lab=drive}
C {lab_pin.sym} 180 200 0 1 {name=l58 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 230 0 0 {name=l59 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 220 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8
l=0.3u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l61 sig_type=std_logic lab=drive}
C {lab_pin.sym} 380 200 0 1 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 230 0 0 {name=l63 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 420 200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l65 sig_type=std_logic lab=gate}
C {lab_pin.sym} 580 200 0 1 {name=l66 sig_type=std_logic lab=drive}
C {lab_pin.sym} 620 230 0 0 {name=l67 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 620 200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M10
l=0.13u
w=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 170 0 0 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 200 0 1 {name=l70 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 820 230 0 0 {name=l71 sig_type=std_logic lab=bottom}
C {lab_pin.sym} 820 200 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M11
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l73 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} -20 400 0 1 {name=l74 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 430 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=M12
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 400 0 1 {name=l78 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 430 0 0 {name=l79 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 220 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M13
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l81 sig_type=std_logic lab=late}
C {lab_pin.sym} 380 400 0 1 {name=l82 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 420 430 0 0 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M14
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 400 0 1 {name=l86 sig_type=std_logic lab=clk_bar}
C {lab_pin.sym} 620 430 0 0 {name=l87 sig_type=std_logic lab=late}
C {lab_pin.sym} 620 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M15
l=1u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 400 0 1 {name=l90 sig_type=std_logic lab=late}
C {lab_pin.sym} 820 430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 400 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M16
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l93 sig_type=std_logic lab=pull}
C {lab_pin.sym} -20 600 0 1 {name=l94 sig_type=std_logic lab=late}
C {lab_pin.sym} 20 630 0 0 {name=l95 sig_type=std_logic lab=drive}
C {lab_pin.sym} 20 600 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 600 0 0 {name=C1
model=cap_cmim
w=25.8u
l=25.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 570 0 0 {name=l97 sig_type=std_logic lab=top}
C {lab_pin.sym} 200 630 0 0 {name=l98 sig_type=std_logic lab=bottom}
