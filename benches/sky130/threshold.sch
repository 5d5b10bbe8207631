v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Switch devices alone at vcm at full gate drive, threshold with body effect against L} -600 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} -600 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=Vcm value=\{vcm\}}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -500 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 0 0 0 {name=Vn value=1m}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} -300 0 0 0 {name=Vp value=1m}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l7 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -300 30 0 0 {name=l8 sig_type=std_logic lab=drain_p}
C {devices/vsource.sym} -400 150 0 0 {name=Vnl value=1m}
C {devices/lab_pin.sym} -400 120 0 0 {name=l9 sig_type=std_logic lab=drain_nl}
C {devices/lab_pin.sym} -400 180 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/vsource.sym} -300 150 0 0 {name=Vpl value=1m}
C {devices/lab_pin.sym} -300 120 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -300 180 0 0 {name=l12 sig_type=std_logic lab=drain_pl}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=\{length_n\}
W=10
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_nfet_01v8_d sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_nfet_01v8_g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_nfet_01v8_s sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_nfet_01v8_b sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=\{length_p\}
W=10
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
C {devices/lab_pin.sym} 220 30 0 1 {name=l_pfet_01v8_d sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l_pfet_01v8_g sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l_pfet_01v8_s sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 0 0 1 {name=l_pfet_01v8_b sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
L=\{length_nl\}
W=10
nf=1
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
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_nfet_01v8_lvt_d sig_type=std_logic lab=drain_nl}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_nfet_01v8_lvt_g sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_nfet_01v8_lvt_s sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_nfet_01v8_lvt_b sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M4
L=\{length_pl\}
W=10
nf=1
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
C {devices/lab_pin.sym} 620 30 0 1 {name=l_pfet_01v8_lvt_d sig_type=std_logic lab=drain_pl}
C {devices/lab_pin.sym} 580 0 0 0 {name=l_pfet_01v8_lvt_g sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l_pfet_01v8_lvt_s sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 620 0 0 1 {name=l_pfet_01v8_lvt_b sig_type=std_logic lab=vdd}
C {devices/code_shown.sym} -600 250 0 0 {name=CONTROL only_toplevel=true
value="* Each device has its source at vcm, 1 mV across it and its gate at the far rail,
* as a closed switch at vcm. The lvt nfet has no model under L = 0.42 um and the
* lvt pfet none under 0.35 um.
.param vcm=0.9 length_n=0.15 length_p=0.15 length_nl=0.5 length_pl=0.35

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  echo \\"device           L (um)   vth (V)   conductance per um of W (uS)\\"
  foreach length 0.15 0.5 1 2
    alterparam length_n = $length
    alterparam length_p = $length
    reset
    op
    let vtn = @m.xm1.msky130_fd_pr__nfet_01v8[vth]
    let vtp = abs(@m.xm2.msky130_fd_pr__pfet_01v8[vth])
    let gn = 1e6*abs(i(vn))/1m/10
    let gp = 1e6*abs(i(vp))/1m/10
    echo \\"nfet_01v8        $length   $&vtn   $&gn\\"
    echo \\"pfet_01v8        $length   $&vtp   $&gp\\"
  end
  foreach length 0.5 1 2
    alterparam length_nl = $length
    alterparam length_pl = $length
    reset
    op
    let vtn = @m.xm3.msky130_fd_pr__nfet_01v8_lvt[vth]
    let vtp = abs(@m.xm4.msky130_fd_pr__pfet_01v8_lvt[vth])
    let gn = 1e6*abs(i(vnl))/1m/10
    let gp = 1e6*abs(i(vpl))/1m/10
    echo \\"nfet_01v8_lvt    $length   $&vtn   $&gn\\"
    echo \\"pfet_01v8_lvt    $length   $&vtp   $&gp\\"
  end

  * SWITCH LENGTHS
  * The integrator's switches use the lvt pair at 0.5 um and 0.35 um, the regular
  * devices at their shortest length are the comparison.
  alterparam length_n = 0.15
  alterparam length_p = 0.15
  alterparam length_nl = 0.5
  alterparam length_pl = 0.35
  reset
  op
  let regular_sum = @m.xm1.msky130_fd_pr__nfet_01v8[vth] + abs(@m.xm2.msky130_fd_pr__pfet_01v8[vth])
  let lvt_sum = @m.xm3.msky130_fd_pr__nfet_01v8_lvt[vth] + abs(@m.xm4.msky130_fd_pr__pfet_01v8_lvt[vth])
  let regular_us = 1e6*(abs(i(vn)) + abs(i(vp)))/1m
  echo \\"regular_vth_sum_v = $&regular_sum\\"
  echo \\"lvt_vth_sum_v = $&lvt_sum\\"
  echo \\"regular_conductance_us = $&regular_us\\"
.endc"}
