v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator settling in the k = 1/8 bench loop, a 0.25 V output step taken in a long p2} -600 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -600 200 0 0 {name=Vp1 value="PULSE(0 \{vdd\} 1n 0.5n 0.5n 44n 100n 41)"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -600 230 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=Vp1d value="PULSE(0 \{vdd\} 1n 0.5n 0.5n 46n 100n 41)"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l9 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} -500 230 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vp2 value="PULSE(0 \{vdd\} 51n 0.5n 0.5n 44n 100n 40)"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -400 230 0 0 {name=l12 sig_type=std_logic lab=p2long}
C {devices/vsource.sym} -400 300 0 0 {name=Vp2long value="PULSE(0 \{vdd\} 4.051u 0.5n 0.5n \{hold\} 1 1)"}
C {devices/lab_pin.sym} -400 270 0 0 {name=l31 sig_type=std_logic lab=p2long}
C {devices/lab_pin.sym} -400 330 0 0 {name=l32 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=Vp2d value="PULSE(0 \{vdd\} 51n 0.5n 0.5n 46n 100n 40)"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l13 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} -300 230 0 0 {name=l14 sig_type=std_logic lab=p2dlong}
C {devices/vsource.sym} -300 300 0 0 {name=Vp2dlong value="PULSE(0 \{vdd\} 4.051u 0.5n 0.5n \{hold + 2n\} 1 1)"}
C {devices/lab_pin.sym} -300 270 0 0 {name=l33 sig_type=std_logic lab=p2dlong}
C {devices/lab_pin.sym} -300 330 0 0 {name=l34 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Vsig value="PWL(0 \{before\} 4.0005u \{before\} 4.001u \{after\})"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/vcvs.sym} 50 -60 0 0 {name=Eloop value=-0.125}
C {devices/lab_pin.sym} 50 -90 0 0 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 50 -30 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 10 -80 0 0 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 10 -40 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/code_shown.sym} -600 450 0 0 {name=CONTROL only_toplevel=true
value="* 40 normal periods hold vout at step/2 below vcm (direction 1) or above it
* (direction -1). The input then steps in the gap before p1 of period 40, so that
* the p2 that follows moves vout by step. That p2 and p2d stay high for hold. The
* step is half the 0.5 Vpp full scale, as SKY130's 0.4 V is of its 0.8 Vpp.
.param vcm=0.55 hold=400n direction=1 k=0.125 step=0.25
.param before=\{-direction*k*step/2\} after=\{direction*(step - k*step/2)\}
.csparam hold_s=\{hold\} vcm_level=\{vcm\} step_v_nominal=\{step\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  save vout
  let p2_rise = 4.05125u
  let band_fraction = 1e-3
  let quiet = 100n
  foreach direction 1 -1
    alterparam direction = $direction
    reset
    let stop = 4.061u + hold_s
    tran 0.1n $&stop
    let long_end = 4.0515u + hold_s - 1n

    * STEP
    meas tran start find v(vout) at=3.9945u >> measures.txt
    meas tran final find v(vout) at=$&long_end >> measures.txt
    let step_v = final - start
    let band = band_fraction*abs(step_v)
    let error = abs(v(vout) - final)
    meas tran last_out when error=$&band cross=last from=$&p2_rise to=$&long_end >> measures.txt
    let settle = 1e9*(last_out - p2_rise)
    let start_mv = 1000*(start - vcm_level + $direction*step_v_nominal/2)

    * SANITY
    if abs(start_mv) > 50
      echo \\"no figures: before the step vout is $&start_mv mV from its loop target\\"
    else
      if abs(abs(step_v) - step_v_nominal) > step_v_nominal/4
        echo \\"no figures: the long p2 moved vout by $&step_v V\\"
      else
        if last_out > long_end - quiet
          echo \\"no figures: vout was still outside its band $&settle ns after p2 rose\\"
        else
          echo \\"direction $direction step $&step_v V band $&band V\\"
          if $direction > 0
            set rise_ns = $&settle
            echo \\"settle_rise_ns = $rise_ns\\"
          else
            set fall_ns = $&settle
            echo \\"settle_fall_ns = $fall_ns\\"
          end
        end
      end
    end
  end

  * FIGURE
  * Each direction sets its variable only when its run passed the checks above.
  if $?rise_ns & $?fall_ns
    let worse = $rise_ns
    if $fall_ns > $rise_ns
      let worse = $fall_ns
    end
    echo \\"settle_ns = $&worse\\"
  end
.endc"}
