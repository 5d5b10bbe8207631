v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_tgate_input, input switch S1 with its local inverter} -300 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.5
W=96
nf=16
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
C {lab_pin.sym} 20 -30 0 1 {name=p1 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 0 0 0 {name=p2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=p3 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 0 0 1 {name=p4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=M2
L=0.35
W=240
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=p5 sig_type=std_logic lab=a}
C {lab_pin.sym} 180 0 0 0 {name=p6 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 220 30 0 1 {name=p7 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 0 0 1 {name=p8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3
L=0.15
W=6
nf=1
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
C {lab_pin.sym} 20 170 0 1 {name=p9 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 200 0 0 {name=p10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 230 0 1 {name=p11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=p12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M4
L=0.15
W=12
nf=1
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
C {lab_pin.sym} 220 230 0 1 {name=p13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 180 200 0 0 {name=p14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 170 0 1 {name=p15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 200 0 1 {name=p16 sig_type=std_logic lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p100 lab=vdd}
C {iopin.sym} -300 -140 0 0 {name=p101 lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p102 lab=clk}
C {iopin.sym} -300 -60 0 0 {name=p103 lab=a}
C {iopin.sym} -300 -20 0 0 {name=p104 lab=b}
