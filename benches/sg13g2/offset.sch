v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota unity-gain follower at vcm, vos = out - vcm} -300 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=Vcm value=\{vcm\}}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -200 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/isource.sym} -100 0 0 0 {name=Ibias value=10u}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {kirnoise_ota.sym} 300 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 270 -100 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 40 0 0 {name=l12 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 400 0 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/code_shown.sym} -300 200 0 0 {name=CONTROL only_toplevel=true
value=".param vcm=0.55

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  op
  let vos = 1000*(v(out) - v(vcm))
  * XM7's current shows that the class-AB quiescent current holds under mismatch (R34). Its
  * gate is set by the bias leg through Rb, not by o1. The named device needs the schematic.
  let xm7_id_ua = 1e6*@n.xdut.xm7.nsg13_lv_nmos[ids]

  * A follower this far from vcm is railed or unbiased, so it prints no figure.
  if abs(vos) < 100
    echo \\"vos_mv = $&vos\\"
    echo \\"xm7_id_ua = $&xm7_id_ua\\"
  else
    echo \\"no vos_mv: out is $&vos mV from vcm\\"
  end
.endc"}
