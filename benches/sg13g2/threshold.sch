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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=\{length_n*1e-6\}
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 sig_type=std_logic lab=drain_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=0}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2
l=\{length_p*1e-6\}
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=drain_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l15 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/code_shown.sym} -600 150 0 0 {name=CONTROL only_toplevel=true
value="* Each device has its source at vcm, its bulk at its rail, 1 mV across it and its
* gate at the far rail, as a closed switch at vcm. W is 10 um in one finger.
.param vcm=0.55 length_n=0.13 length_p=0.13

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  echo \\"device           L (um)   vth (V)   conductance per um of W (uS)\\"
  foreach length 0.13 0.5 1 1.5 2
    alterparam length_n = $length
    alterparam length_p = $length
    reset
    op
    let vtn = @n.xm1.nsg13_lv_nmos[vth]
    let vtp = abs(@n.xm2.nsg13_lv_pmos[vth])
    let sum = vtn + vtp
    let gn = 1e6*abs(i(vn))/1m/10
    let gp = 1e6*abs(i(vp))/1m/10
    echo \\"sg13_lv_nmos     $length   $&vtn   $&gn\\"
    echo \\"sg13_lv_pmos     $length   $&vtp   $&gp\\"
    echo \\"vth sum at L $length um: $&sum V\\"
  end

  * SWITCH LENGTHS
  * The integrator's switches use NMOS of 1.5 um and PMOS of 1 um. The shortest
  * pair is the comparison.
  alterparam length_n = 0.13
  alterparam length_p = 0.13
  reset
  op
  let regular_sum = @n.xm1.nsg13_lv_nmos[vth] + abs(@n.xm2.nsg13_lv_pmos[vth])
  let regular_us = 1e6*(abs(i(vn)) + abs(i(vp)))/1m
  set regular_sum_value = $&regular_sum
  set regular_us_value = $&regular_us
  alterparam length_n = 1.5
  alterparam length_p = 1
  reset
  op
  let switch_sum = @n.xm1.nsg13_lv_nmos[vth] + abs(@n.xm2.nsg13_lv_pmos[vth])
  let switch_us = 1e6*(abs(i(vn)) + abs(i(vp)))/1m
  echo \\"regular_vth_sum_v = $regular_sum_value\\"
  echo \\"regular_conductance_us = $regular_us_value\\"
  echo \\"switch_vth_sum_v = $&switch_sum\\"
  echo \\"switch_conductance_us = $&switch_us\\"
.endc"}
