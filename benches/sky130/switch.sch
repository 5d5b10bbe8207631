v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator switches in place, series resistance by DC and charge injection by the open-loop step} -600 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -100 0 0 0 {name=Vsig value=0}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/res.sym} 500 -150 0 0 {name=Rdc value=100Meg m=1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l17 sig_type=std_logic lab=xdut.vg}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l18 sig_type=std_logic lab=vout}
C {devices/isource.sym} 600 -150 0 0 {name=Ibot value=0}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l35 sig_type=std_logic lab=xdut.cs_bot}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l36 sig_type=std_logic lab=0}
C {devices/isource.sym} 700 -150 0 0 {name=Itop value=0}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l37 sig_type=std_logic lab=xdut.cs_top}
C {devices/lab_pin.sym} 700 -120 0 0 {name=l38 sig_type=std_logic lab=0}
C {devices/isource.sym} 800 -150 0 0 {name=Ivg value=0}
C {devices/lab_pin.sym} 800 -180 0 0 {name=l39 sig_type=std_logic lab=xdut.vg}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l40 sig_type=std_logic lab=xdut.cs_top}
C {devices/code_shown.sym} -600 350 0 0 {name=CONTROL only_toplevel=true
value="* Test currents of 1 uA drawn through each closed switch give its series
* resistance as the drop over the current. Rdc gives the virtual ground a DC path.
* With Cf it bleeds vout back to vcm in the open-loop run, so it is 100 Mohm, which
* under-reads step_mv by about 0.3% and leaves vout 11 mV off vcm at ss_hot.
.param vcm=0.9
.csparam vcm_level=\{vcm\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  let test = 1u

  * PHASE 1 RESISTANCE
  * S1 carries Ibot from vin over the 0.8 Vpp input range, S3 carries Itop from vcm.
  op
  let supply = v(vdd)
  setplot const
  let vdd_v = op1.supply
  alter vp1 dc = $&vdd_v
  alter vp1d dc = $&vdd_v
  alter vp2 dc = 0
  alter vp2d dc = 0
  alter ibot dc = $&test
  alter itop dc = $&test
  dc vsig -0.4 0.4 0.01
  let r1 = (v(vin) - v(xdut.cs_bot))/test
  let r3 = (v(vcm) - v(xdut.cs_top))/test
  let r1_worst = vecmax(r1)
  let r1_least = vecmin(r1)
  let r1_at_vcm = r1[40]
  let r3_at_vcm = r3[40]
  let phase1_ohm = r1_worst + r3_at_vcm
  print v(vin) r1 > switch_s1.txt

  * S1 OVER THE INPUT RANGE
  * Delta R, the span of R_S1 over the range, sets the signal-dependent lag of the
  * bottom plate behind vin (R32, R38). It is a diagnostic, and thd judges S1.
  echo \\"S1 resistance over the input range\\"
  let step = 0
  while step le 80
    let offset_v = (step - 40)/100
    let resistance = r1[step]
    echo \\"  vin - vcm $&offset_v V: $&resistance ohm\\"
    let step = step + 10
  end
  setplot const
  let r1_worst_ohm = dc1.r1_worst
  let r1_least_ohm = dc1.r1_least
  let r1_delta_ohm = dc1.r1_worst - dc1.r1_least
  let r1_ohm = dc1.r1_at_vcm
  let r3_ohm = dc1.r3_at_vcm
  let phase1_ohm = dc1.phase1_ohm

  * PHASE 2 RESISTANCE
  * S2 carries Ibot to vcm, S4 carries Ivg from cs_top back to vg.
  alter vp1 dc = 0
  alter vp1d dc = 0
  alter vp2 dc = $&vdd_v
  alter vp2d dc = $&vdd_v
  alter ibot dc = $&test
  alter itop dc = 0
  alter ivg dc = $&test
  op
  let r2_ohm = (v(vcm) - v(xdut.cs_bot))/test
  let r4_ohm = (v(xdut.cs_top) - v(xdut.vg))/test
  setplot const
  let r2_ohm = op2.r2_ohm
  let r4_ohm = op2.r4_ohm
  let phase2_ohm = r2_ohm + r4_ohm
  echo \\"r1_worst_ohm = $&r1_worst_ohm\\"
  echo \\"r1_least_ohm = $&r1_least_ohm\\"
  echo \\"r1_delta_ohm = $&r1_delta_ohm\\"
  echo \\"r1_ohm = $&r1_ohm\\"
  echo \\"r3_ohm = $&r3_ohm\\"
  echo \\"r2_ohm = $&r2_ohm\\"
  echo \\"r4_ohm = $&r4_ohm\\"
  echo \\"phase1_ohm = $&phase1_ohm\\"
  echo \\"phase2_ohm = $&phase2_ohm\\"

  * CHARGE INJECTION
  * Open loop with vin at vcm, each period moves vout by the charge that the
  * switches leave on Cf, together with the OTA's offset.
  alter ibot dc = 0
  alter ivg dc = 0
  save vout
  tran 0.1n 1.3u
  meas tran first find v(vout) at=194.5n >> measures.txt
  meas tran last find v(vout) at=1194.5n >> measures.txt
  let step_mv = 1000*(last - first)/10
  if abs(last - vcm_level) > 0.3
    echo \\"no step_mv: vout left the swing, $&last V after 12 periods\\"
  else
    echo \\"step_mv = $&step_mv\\"
  end
.endc"}
