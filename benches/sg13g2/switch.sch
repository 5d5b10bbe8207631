v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator switches in place, S1 in a clocked transient over the input range, S2 to S4 by DC, charge injection by the open-loop step} -600 -300 0 0 0.4 0.4 {}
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
value="* Test currents drawn through each closed switch give its series resistance as
* the drop over the current. Rdc gives the virtual ground a DC path. With Cf it
* bleeds vout back to vcm in the open-loop run, so it is 100 Mohm.
* levels is odd, so that the middle level is vcm.
.param vcm=0.55 swing=0.25 levels=21 test=10u
.csparam vcm_level=\{vcm\} vdd_level=\{vdd\} swing_v=\{swing\} level_count=\{levels\} test_a=\{test\}

* S1's bootstrapped gate is charge held on a floating node, which drifts with the
* tolerance. At 1e-4 R_S1 read 0.3% apart from period to period, at 1e-6 it
* repeats within 1e-5.
.param tolerance=1e-6
.options reltol=\{tolerance\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  * S1 OVER THE INPUT RANGE
  * S1 is bootstrapped, so its resistance exists only while p1d runs. vin is held
  * at each level for a transient of 5 periods, and the drop of Ibot across S1 is
  * read in the fifth, 1 ns before p1 falls. Ibot flows only inside p1d, since
  * cs_bot floats between the phases. p2 stays low, so that S4 never closes and
  * the integrator cannot ramp to a rail. p2d still runs and S2 returns cs_bot to
  * vcm in every period, as in operation.
  alter @vp2[pulse] = [ 0 0 51n 0.5n 0.5n 44n 100n ]
  alter @ibot[pulse] = [ 0 $&test_a 2n 0.5n 0.5n 43n 100n ]
  save vin vdd p1d xdut.cs_bot
  save xdut.xs1.gate xdut.xs1.top xdut.xs1.bottom xdut.xs1.drive xdut.xs1.clk_bar xdut.xs1.late xdut.xs1.pull
  set wr_vecnames
  set wr_singlescale
  setplot const
  let levels = level_count
  let r1 = vector(levels)
  let offsets = vector(levels)
  let step = 0
  while step < levels
    let offset_v = swing_v*(2*step/(levels - 1) - 1)
    let offsets[step] = offset_v
    alter vsig dc = $&offset_v
    tran 0.1n 500n
    let drop = v(vin) - v(xdut.cs_bot)
    meas tran drop_v find drop at=444.5n >> measures.txt
    set resistance = $&drop_v

    * The booster's nodes at both ends of the range go to booster_stress.py.
    if const.step = 0
      wrdata stress_low.txt v(vdd) v(vin) v(p1d) v(xdut.cs_bot) v(xdut.xs1.gate) v(xdut.xs1.top) v(xdut.xs1.bottom) v(xdut.xs1.drive) v(xdut.xs1.clk_bar) v(xdut.xs1.late) v(xdut.xs1.pull)
    end
    if const.step = const.levels - 1
      wrdata stress_high.txt v(vdd) v(vin) v(p1d) v(xdut.cs_bot) v(xdut.xs1.gate) v(xdut.xs1.top) v(xdut.xs1.bottom) v(xdut.xs1.drive) v(xdut.xs1.clk_bar) v(xdut.xs1.late) v(xdut.xs1.pull)
    end
    setplot const
    let r1[step] = $resistance/test_a
    let step = step + 1
  end
  echo \\"S1 resistance over the input range\\"
  let step = 0
  while step < levels
    let offset_v = offsets[step]
    let resistance = r1[step]
    echo \\"  vin - vcm $&offset_v V: $&resistance ohm\\"
    let step = step + 1
  end
  * Delta R, the span of R_S1 over the range, is a diagnostic of the input switch
  * (R32, R38). The thd bench judges S1.
  let r1_worst_ohm = vecmax(r1)
  let r1_least_ohm = vecmin(r1)
  let r1_delta_ohm = r1_worst_ohm - r1_least_ohm
  let r1_ohm = r1[(levels - 1)/2]

  * S2 TO S4 AT VCM
  * S2, S3 and S4 always sit at vcm and take plain clock levels. The phase-1 op
  * holds p1 high and draws Itop through S3. It holds p1d low, because a booster
  * held on by a static clock has no DC state, and at ss, -40 C its operating point
  * then fell to the transient fallback and read S3 at 85 kohm. The phase-2 op holds
  * p2 and p2d high, with Ibot through S2 and Ivg from cs_top back to vg through S4.
  reset
  alter vp1 dc = $&vdd_level
  alter vp1d dc = 0
  alter vp2 dc = 0
  alter vp2d dc = 0
  alter itop dc = $&test_a
  op
  let r3 = (v(vcm) - v(xdut.cs_top))/test_a
  set r3_value = $&r3
  alter vp1 dc = 0
  alter vp1d dc = 0
  alter vp2 dc = $&vdd_level
  alter vp2d dc = $&vdd_level
  alter itop dc = 0
  alter ibot dc = $&test_a
  alter ivg dc = $&test_a
  op
  let r2 = (v(vcm) - v(xdut.cs_bot))/test_a
  let r4 = (v(xdut.cs_top) - v(xdut.vg))/test_a
  set r2_value = $&r2
  set r4_value = $&r4
  setplot const
  let r3_ohm = $r3_value
  let r2_ohm = $r2_value
  let r4_ohm = $r4_value
  let phase1_ohm = r1_worst_ohm + r3_ohm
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
  if abs(last - vcm_level) > swing_v
    echo \\"no step_mv: vout left the swing, $&last V after 12 periods\\"
  else
    echo \\"step_mv = $&step_mv\\"
  end
.endc"}
