v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator clocked at 10 MHz in the k = 1/8 bench loop, vin at vcm} -600 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} -600 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -600 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 0 0 0 {name=Vcm value=\{vcm\}}
C {devices/lab_pin.sym} -500 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -500 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/isource.sym} -400 0 0 0 {name=Ibias value=10u}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {kirnoise_integrator.sym} 300 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l21 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 340 -120 0 1 {name=l22 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 120 0 1 {name=l23 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 200 -60 0 0 {name=l24 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 400 0 0 1 {name=l25 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 200 20 0 0 {name=l26 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 200 40 0 0 {name=l27 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} 200 60 0 0 {name=l28 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 200 80 0 0 {name=l29 sig_type=std_logic lab=p2d}
C {devices/vsource.sym} -600 200 0 0 {name=Vp1 value="PULSE(0 \{vdd\} 1n 0.5n 0.5n 44n 100n)"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -600 230 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=Vp1d value="PULSE(0 \{vdd\} 1n 0.5n 0.5n 46n 100n)"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l9 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} -500 230 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vp2 value="PULSE(0 \{vdd\} 51n 0.5n 0.5n 44n 100n)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -400 230 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=Vp2d value="PULSE(0 \{vdd\} 51n 0.5n 0.5n 46n 100n)"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l13 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} -300 230 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Vsig value="0"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/vcvs.sym} 50 -60 0 0 {name=Eloop value=-0.125}
C {devices/lab_pin.sym} 50 -90 0 0 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 50 -30 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 10 -80 0 0 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 10 -40 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/code_shown.sym} -600 350 0 0 {name=CONTROL only_toplevel=true
value=".param vcm=0.55
.csparam vcm_level=\{vcm\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  save vout vdd#branch
  tran 0.2n 5u

  * WINDOW
  * Periods 30 to 50, after the loop has settled. Ibias hangs from vdd, so i(vdd)
  * carries the bias current too.
  meas tran idd_avg avg i(vdd) from=3u to=5u >> measures.txt
  meas tran out_avg avg v(vout) from=3u to=5u >> measures.txt
  let idd_ua = -1e6*idd_avg
  let centre_mv = 1000*(out_avg - vcm_level)

  * SANITY
  if abs(centre_mv) > 50
    echo \\"no figures: vout is centred $&centre_mv mV from vcm\\"
  else
    echo \\"idd_ua = $&idd_ua\\"
    echo \\"centre_mv = $&centre_mv\\"
  end
.endc"}
