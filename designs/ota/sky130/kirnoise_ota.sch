v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota, two-stage Miller OTA} -700 -420 0 0 0.5 0.5 {}
N -260 -110 -260 -70 {lab=d1}
N -260 -10 -260 30 {lab=tail}
N -220 -40 -180 -40 {lab=inn}
N -300 -40 -260 -40 {lab=vss}
N 20 -110 20 -70 {lab=o1}
N 20 -10 20 30 {lab=tail}
N -60 -40 -20 -40 {lab=inp}
N 20 -40 60 -40 {lab=vss}
N -260 -230 -260 -190 {lab=d1}
N -260 -330 -260 -290 {lab=vdd}
N -220 -260 -180 -260 {lab=d1}
N -300 -260 -260 -260 {lab=vdd}
N 20 -230 20 -190 {lab=o1}
N 20 -330 20 -290 {lab=vdd}
N -60 -260 -20 -260 {lab=d1}
N 20 -260 60 -260 {lab=vdd}
N 340 -230 340 -190 {lab=out}
N 340 -330 340 -290 {lab=vdd}
N 260 -260 300 -260 {lab=o1}
N 340 -260 380 -260 {lab=vdd}
N -500 170 -500 210 {lab=ibias}
N -500 270 -500 310 {lab=vss}
N -460 240 -420 240 {lab=ibias}
N -540 240 -500 240 {lab=vss}
N -100 170 -100 210 {lab=tail}
N -100 270 -100 310 {lab=vss}
N -180 240 -140 240 {lab=ibias}
N -100 240 -60 240 {lab=vss}
N 340 170 340 210 {lab=out}
N 340 270 340 310 {lab=vss}
N 260 240 300 240 {lab=sink_gate}
N 340 240 380 240 {lab=vss}
N 560 -190 560 -150 {lab=rz_mid}
N 560 -90 560 -40 {lab=z}
N 500 -120 540 -120 {lab=vss}
N 560 40 560 80 {lab=out}
N 560 -40 560 -20 {lab=z}
C {sky130_fd_pr/nfet_01v8.sym} -240 -40 0 1 {name=M1
L=1.5
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -260 -110 0 1 {name=p1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -260 30 0 1 {name=p2 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 -40 0 1 {name=p3 sig_type=std_logic lab=inn}
C {lab_pin.sym} -300 -40 0 0 {name=p4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=M2
L=1.5
W=120
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -110 0 1 {name=p5 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 30 0 1 {name=p6 sig_type=std_logic lab=tail}
C {lab_pin.sym} -60 -40 0 0 {name=p7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 60 -40 0 1 {name=p8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -240 -260 0 1 {name=M3
L=0.75
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -260 -190 0 1 {name=p9 sig_type=std_logic lab=d1}
C {lab_pin.sym} -260 -330 0 1 {name=p10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -260 0 1 {name=p11 sig_type=std_logic lab=d1}
C {lab_pin.sym} -300 -260 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=M4
L=0.75
W=60
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -190 0 1 {name=p13 sig_type=std_logic lab=o1}
C {lab_pin.sym} 20 -330 0 1 {name=p14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -60 -260 0 0 {name=p15 sig_type=std_logic lab=d1}
C {lab_pin.sym} 60 -260 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 -260 0 0 {name=M6
L=0.75
W=90
nf=18
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 -190 0 1 {name=p17 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 -330 0 1 {name=p18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -260 0 0 {name=p19 sig_type=std_logic lab=o1}
C {lab_pin.sym} 380 -260 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -480 240 0 1 {name=M8
L=1
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -500 170 0 1 {name=p21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -500 310 0 1 {name=p22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -420 240 0 1 {name=p23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -540 240 0 0 {name=p24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -120 240 0 0 {name=M5
L=1
W=160
nf=32
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -100 170 0 1 {name=p25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -100 310 0 1 {name=p26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 240 0 0 {name=p27 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 240 0 1 {name=p28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 240 0 0 {name=M7
L=1
W=110
nf=22
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 340 170 0 1 {name=p29 sig_type=std_logic lab=out}
C {lab_pin.sym} 340 310 0 1 {name=p30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 240 0 0 {name=p31 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 380 240 0 1 {name=p32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 -120 0 0 {name=R1
L=0.95
model=res_high_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -190 0 1 {name=p33 sig_type=std_logic lab=rz_mid}
C {lab_pin.sym} 560 -40 0 1 {name=p34 sig_type=std_logic lab=z}
C {lab_pin.sym} 500 -120 0 0 {name=p35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 10 0 0 {name=C1 model=cap_mim_m3_1 W=20.8 L=20.8 MF=4 spiceprefix=X}
C {lab_pin.sym} 560 80 0 1 {name=p36 sig_type=std_logic lab=out}
N 760 -190 760 -150 {lab=sink_gate}
N 760 -90 760 -40 {lab=o1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -120 0 0 {name=C2 model=cap_mim_m3_1 W=19.2 L=19.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 760 -190 0 1 {name=p37 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 760 -40 0 1 {name=p38 sig_type=std_logic lab=o1}
N 960 -190 960 -150 {lab=ibias}
N 960 -90 960 -40 {lab=rb1}
N 900 -120 940 -120 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 960 -120 0 0 {name=R2
L=2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 960 -190 0 1 {name=p40 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 960 -40 0 1 {name=p41 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 900 -120 0 0 {name=p42 sig_type=std_logic lab=vss}
N 1120 -190 1120 -150 {lab=rb1}
N 1120 -90 1120 -40 {lab=rb2}
N 1060 -120 1100 -120 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 -120 0 0 {name=R3
L=2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1120 -190 0 1 {name=p43 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1120 -40 0 1 {name=p44 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1060 -120 0 0 {name=p45 sig_type=std_logic lab=vss}
N 1280 -190 1280 -150 {lab=rb2}
N 1280 -90 1280 -40 {lab=rb3}
N 1220 -120 1260 -120 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1280 -120 0 0 {name=R4
L=2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1280 -190 0 1 {name=p46 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1280 -40 0 1 {name=p47 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1220 -120 0 0 {name=p48 sig_type=std_logic lab=vss}
N 1440 -190 1440 -150 {lab=rb3}
N 1440 -90 1440 -40 {lab=sink_gate}
N 1380 -120 1420 -120 {lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1440 -120 0 0 {name=R5
L=2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 1440 -190 0 1 {name=p49 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 1440 -40 0 1 {name=p50 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1380 -120 0 0 {name=p51 sig_type=std_logic lab=vss}
C {iopin.sym} -700 -300 0 0 {name=p100 lab=vdd}
C {iopin.sym} -700 -260 0 0 {name=p101 lab=vss}
C {ipin.sym} -700 -220 0 0 {name=p102 lab=ibias}
C {ipin.sym} -700 -180 0 0 {name=p103 lab=inp}
C {ipin.sym} -700 -140 0 0 {name=p104 lab=inn}
C {opin.sym} -700 -100 0 0 {name=p105 lab=out}
N 1640 -190 1640 -150 {lab=rz_mid}
N 1640 -90 1640 -50 {lab=o1}
N 1560 -120 1600 -120 {lab=vdd}
N 1640 -120 1680 -120 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1620 -120 0 0 {name=M9
L=0.5
W=40
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1640 -190 0 1 {name=p52 sig_type=std_logic lab=rz_mid}
C {lab_pin.sym} 1640 -50 0 1 {name=p53 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1560 -120 0 0 {name=p54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 -120 0 1 {name=p55 sig_type=std_logic lab=vss}
