v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota loop gains by Tian's method into the integrator's phase-2 network and into 2.5 pF, and the follower step into 1 pF} -300 -400 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=Vcm value=\{vcm\}}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -200 30 0 0 {name=l4 sig_type=std_logic lab=0}
T {phase-2 network, break at inn} 100 -300 0 0 0.3 0.3 {}
C {devices/isource.sym} 100 -150 0 0 {name=Ibias_load value=10u}
C {devices/lab_pin.sym} 100 -180 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -120 0 0 {name=l6 sig_type=std_logic lab=load_ibias}
C {kirnoise_ota.sym} 300 0 0 0 {name=xload}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 1 {name=l8 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 270 -100 0 0 {name=l9 sig_type=std_logic lab=load_ibias}
C {devices/lab_pin.sym} 220 40 0 0 {name=l10 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l11 sig_type=std_logic lab=load_inn}
C {devices/lab_pin.sym} 400 0 0 1 {name=l12 sig_type=std_logic lab=load_out}
C {devices/vsource.sym} 100 200 0 0 {name=Vprobe_load value="dc 0 ac 1"}
C {devices/lab_pin.sym} 100 170 0 0 {name=l13 sig_type=std_logic lab=load_inn}
C {devices/lab_pin.sym} 100 230 0 0 {name=l14 sig_type=std_logic lab=load_vg}
C {devices/isource.sym} 0 200 0 0 {name=Iinject_load value="dc 0 ac 0"}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 sig_type=std_logic lab=load_inn}
C {devices/capa.sym} 550 -150 0 0 {name=Cf value=2p m=1}
C {devices/lab_pin.sym} 550 -180 0 0 {name=l17 sig_type=std_logic lab=load_out}
C {devices/lab_pin.sym} 550 -120 0 0 {name=l18 sig_type=std_logic lab=load_vg}
C {devices/ind.sym} 650 -150 0 0 {name=Lfb value=1e15 m=1}
C {devices/lab_pin.sym} 650 -180 0 0 {name=l19 sig_type=std_logic lab=load_out}
C {devices/lab_pin.sym} 650 -120 0 0 {name=l20 sig_type=std_logic lab=load_vg}
C {devices/res.sym} 550 100 0 0 {name=Rs4 value=660 m=1}
C {devices/lab_pin.sym} 550 70 0 0 {name=l21 sig_type=std_logic lab=load_vg}
C {devices/lab_pin.sym} 550 130 0 0 {name=l22 sig_type=std_logic lab=load_top}
C {devices/capa.sym} 550 200 0 0 {name=Cs value=2p m=1}
C {devices/lab_pin.sym} 550 170 0 0 {name=l23 sig_type=std_logic lab=load_top}
C {devices/lab_pin.sym} 550 230 0 0 {name=l24 sig_type=std_logic lab=load_bot}
C {devices/res.sym} 550 300 0 0 {name=Rs2 value=260 m=1}
C {devices/lab_pin.sym} 550 270 0 0 {name=l25 sig_type=std_logic lab=load_bot}
C {devices/lab_pin.sym} 550 330 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 750 0 0 0 {name=Cnext value=0.2p m=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l27 sig_type=std_logic lab=load_out}
C {devices/lab_pin.sym} 750 30 0 0 {name=l28 sig_type=std_logic lab=0}
T {follower into 2.5 pF, break at inn} 1000 -300 0 0 0.3 0.3 {}
C {devices/isource.sym} 1000 -150 0 0 {name=Ibias_follow value=10u}
C {devices/lab_pin.sym} 1000 -180 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 -120 0 0 {name=l30 sig_type=std_logic lab=follow_ibias}
C {kirnoise_ota.sym} 1200 0 0 0 {name=xfollow}
C {devices/lab_pin.sym} 1200 -100 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 100 0 1 {name=l32 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1170 -100 0 0 {name=l33 sig_type=std_logic lab=follow_ibias}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l34 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1120 -40 0 0 {name=l35 sig_type=std_logic lab=follow_inn}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l36 sig_type=std_logic lab=follow_out}
C {devices/vsource.sym} 1000 200 0 0 {name=Vprobe_follow value="dc 0 ac 1"}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l37 sig_type=std_logic lab=follow_inn}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l38 sig_type=std_logic lab=follow_out}
C {devices/isource.sym} 900 200 0 0 {name=Iinject_follow value="dc 0 ac 0"}
C {devices/lab_pin.sym} 900 170 0 0 {name=l39 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 900 230 0 0 {name=l40 sig_type=std_logic lab=follow_inn}
C {devices/capa.sym} 1450 0 0 0 {name=Cload_follow value=2.5p m=1}
C {devices/lab_pin.sym} 1450 -30 0 0 {name=l41 sig_type=std_logic lab=follow_out}
C {devices/lab_pin.sym} 1450 30 0 0 {name=l42 sig_type=std_logic lab=0}
T {follower step into 1 pF} 1800 -300 0 0 0.3 0.3 {}
C {devices/isource.sym} 1800 -150 0 0 {name=Ibias_step value=10u}
C {devices/lab_pin.sym} 1800 -180 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -120 0 0 {name=l44 sig_type=std_logic lab=step_ibias}
C {kirnoise_ota.sym} 2000 0 0 0 {name=xstep}
C {devices/lab_pin.sym} 2000 -100 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 100 0 1 {name=l46 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 1970 -100 0 0 {name=l47 sig_type=std_logic lab=step_ibias}
C {devices/lab_pin.sym} 1920 40 0 0 {name=l48 sig_type=std_logic lab=step_in}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l49 sig_type=std_logic lab=step_out}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l50 sig_type=std_logic lab=step_out}
C {devices/vsource.sym} 1800 200 0 0 {name=Vstep value="PWL(0 0 \{delay\} 0 \{delay + edge\} 0.01 \{delay + window\} 0.01 \{delay + window + edge\} 0 \{delay + 2*window\} 0 \{delay + 2*window + edge\} -0.01)"}
C {devices/lab_pin.sym} 1800 170 0 0 {name=l51 sig_type=std_logic lab=step_in}
C {devices/lab_pin.sym} 1800 230 0 0 {name=l52 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 2250 0 0 0 {name=Cload_step value=1p m=1}
C {devices/lab_pin.sym} 2250 -30 0 0 {name=l53 sig_type=std_logic lab=step_out}
C {devices/lab_pin.sym} 2250 30 0 0 {name=l54 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 500 0 0 {name=CONTROL only_toplevel=true
value="* Lfb closes the phase-2 loop at DC only. With Cf it resonates near 4 mHz,
* below the sweep. A 1 GH inductor would resonate near 3.6 Hz, where the loop
* gain passes a notch and its unwrapped phase turns by 360 deg.
* Rs4 and Rs2 are S4 and S2 of the SG13G2 integrator at tt with both ends at vcm,
* 660 and 260 ohm. Over the locked corners they run from 335 to 1370 ohm and from
* 130 to 540 ohm.
* Vstep moves inp from vcm up by 10 mV at delay, back to vcm one window later
* and down by 10 mV after a second window.
* The transient's operating point of the three OTAs together failed to converge at tt
* and ss_hot without a path to ground at every node. A 1e18 ohm shunt gives one and
* moves no figure. 1e16 ohm failed again at tt, and 1e12 ohm broke the stand-in's
* step, so the value is an empirical one.
.option rshunt=1e18
.param vcm=0.55 delay=10n edge=10p window=300n
.csparam delay_s=\{delay\} window_s=\{window\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  * OPERATING POINT
  op
  let load_offset_mv = 1000*(v(load_out) - v(vcm))
  let follow_offset_mv = 1000*(v(follow_out) - v(vcm))
  let step_offset_mv = 1000*(v(step_out) - v(vcm))
  setplot const
  let sane = 1
  if abs(op1.load_offset_mv) > 50 | abs(op1.follow_offset_mv) > 50 | abs(op1.step_offset_mv) > 50
    let sane = 0
    echo \\"no figures: out sits $&op1.load_offset_mv mV, $&op1.follow_offset_mv mV and $&op1.step_offset_mv mV from vcm\\"
  end

  * VOLTAGE INJECTION
  ac dec 50 1 10G
  let load_va = v(load_inn)
  let follow_va = v(follow_inn)

  * CURRENT INJECTION
  alter vprobe_load acmag = 0
  alter vprobe_follow acmag = 0
  alter iinject_load acmag = 1
  alter iinject_follow acmag = 1
  ac dec 50 1 10G

  * LOOP GAIN
  * Tian's method. With v1 = v(inn) in the first run, 1 V in the probe, and i2 the
  * probe current in the second, 1 A into inn, the loop gain is
  * T = (i2 - v1)/(v1 + 1 - i2). It counts the loading of the OTA's input.
  let load_t = (i(vprobe_load) - ac1.load_va)/(ac1.load_va + 1 - i(vprobe_load))
  let follow_t = (i(vprobe_follow) - ac1.follow_va)/(ac1.follow_va + 1 - i(vprobe_follow))

  * MARGINS
  foreach loop 1 2
    if $loop = 1
      let t = load_t
      set name = load
      set pm_name = load_pm_deg
      set gm_name = load_gm_db
    else
      let t = follow_t
      set name = follow
      set pm_name = pm25_deg
      set gm_name = gm25_db
    end
    let t_db = db(t)
    let t_deg = 180*cph(t)/pi
    let points = length(t_db)
    let low_db = t_db[0]
    let low_deg = t_deg[0]
    let last_db = t_db[points - 1]
    echo \\"$name loop at 1 Hz: $&low_db dB, $&low_deg deg\\"

    * REFERENCE
    * Both loops are non-inverting, so the lag is taken from 0 deg. SG13G2's PSP input pair
    * draws gate current, and in the phase-2 loop, whose inn has no DC path but Lfb, that
    * conductance against Cf, Cs and the input capacitance leads T by up to 90 deg below
    * some 10 Hz. The sign of each loop is therefore judged where |T| peaks, above that
    * corner and below the OTA's first pole, and cph unwraps from the 1 Hz value, which
    * lies within 90 deg of zero when the sign is right.
    let peak_db = vecmax(t_db)
    let at_peak = t_db ge peak_db
    let peak_deg = mean(at_peak*t_deg)/mean(at_peak)
    let peak_hz = mean(at_peak*real(frequency))/mean(at_peak)
    let lag = -t_deg
    echo \\"$name loop peaks at $&peak_hz Hz: $&peak_db dB, $&peak_deg deg\\"

    * SANITY
    if sane = 0
      continue
    end
    if abs(peak_deg) > 45
      echo \\"no $pm_name and no $gm_name: the phase where the loop gain peaks is $&peak_deg deg\\"
      continue
    end

    * PHASE MARGIN
    if low_db > 0 & last_db < 0
      meas ac crossing when t_db=0 cross=1 >> measures.txt
      meas ac crossing_lag find lag at=$&crossing >> measures.txt
      let crossing_mhz = crossing/1e6
      let pm = 180 - crossing_lag
      echo \\"$name loop crosses 0 dB at $&crossing_mhz MHz with a lag of $&crossing_lag deg\\"
      if pm < 0 | pm > 180
        echo \\"no $pm_name: $&pm deg lies outside 0 to 180 deg\\"
      else
        echo \\"$pm_name = $&pm\\"
      end
    else
      echo \\"no $pm_name: the loop gain does not cross 0 dB between 1 Hz and 10 GHz\\"
    end

    * GAIN MARGIN
    if vecmax(lag) >= 180
      meas ac turn when lag=180 cross=1 >> measures.txt
      meas ac turn_db find t_db at=$&turn >> measures.txt
      let turn_mhz = turn/1e6
      let gm = -turn_db
      echo \\"$name loop lags 180 deg at $&turn_mhz MHz\\"
      echo \\"$gm_name = $&gm\\"
    else
      echo \\"no $gm_name: the lag stays below 180 deg up to 10 GHz\\"
    end
  end

  * FOLLOWER STEP
  * A fixed 50 ps step bounds the run by its step count.
  let stop = delay_s + 3*window_s
  tran 50p $&stop 0 50p
  let band_fraction = 0.01
  let quiet = window_s/4
  foreach direction 1 -1
    if $direction > 0
      let edge_at = delay_s
    else
      let edge_at = delay_s + 2*window_s
    end
    let window_end = edge_at + window_s - 1n
    meas tran start find v(step_out) at=$&edge_at >> measures.txt
    meas tran final find v(step_out) at=$&window_end >> measures.txt
    if $direction > 0
      meas tran extreme max v(step_out) from=$&edge_at to=$&window_end >> measures.txt
    else
      meas tran extreme min v(step_out) from=$&edge_at to=$&window_end >> measures.txt
    end
    let step_v = final - start
    let step_mv = 1000*step_v

    * SANITY
    if sane = 0
      continue
    end
    if abs(step_v - $direction*0.01) > 0.001
      echo \\"no step figures: the output moved $&step_mv mV for a step of $direction times 10 mV\\"
      continue
    end

    * OVERSHOOT AND SETTLING
    * Both are taken against the output's own step, final minus start, and
    * the band is 1% of it.
    let overshoot = 100*(extreme - final)/step_v
    let band = band_fraction*abs(step_v)
    let error = abs(v(step_out) - final)
    meas tran last_out when error=$&band cross=last from=$&edge_at to=$&window_end >> measures.txt
    let settle = 1e9*(last_out - edge_at)
    echo \\"step of $direction times 10 mV: $&step_mv mV at out, overshoot $&overshoot %, settled after $&settle ns\\"
    if last_out > window_end - quiet
      echo \\"no step figures: out was still outside its band $&settle ns after the edge\\"
      continue
    end
    if $direction > 0
      set overshoot_up = $&overshoot
      set settle_up = $&settle
    else
      set overshoot_down = $&overshoot
      set settle_down = $&settle
    end
  end

  * STEP FIGURES
  * Each direction sets its variables only when its step passed the checks above.
  if $?settle_up & $?settle_down
    let overshoot = $overshoot_up
    if $overshoot_down > $overshoot_up
      let overshoot = $overshoot_down
    end
    let settle = $settle_up
    if $settle_down > $settle_up
      let settle = $settle_down
    end
    echo \\"step_overshoot_pct = $&overshoot\\"
    echo \\"step_settle_ns = $&settle\\"
  end
.endc"}
