v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator sampled noise, each phase with its switches held by DC levels} -600 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -600 200 0 0 {name=Vp1 value="\{phase1\}"}
C {devices/lab_pin.sym} -600 170 0 0 {name=l7 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -600 230 0 0 {name=l8 sig_type=std_logic lab=0}
C {devices/vsource.sym} -500 200 0 0 {name=Vp1d value="\{phase1\}"}
C {devices/lab_pin.sym} -500 170 0 0 {name=l9 sig_type=std_logic lab=p1d}
C {devices/lab_pin.sym} -500 230 0 0 {name=l10 sig_type=std_logic lab=0}
C {devices/vsource.sym} -400 200 0 0 {name=Vp2 value="\{phase2\}"}
C {devices/lab_pin.sym} -400 170 0 0 {name=l11 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} -400 230 0 0 {name=l12 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 200 0 0 {name=Vp2d value="\{phase2\}"}
C {devices/lab_pin.sym} -300 170 0 0 {name=l13 sig_type=std_logic lab=p2d}
C {devices/lab_pin.sym} -300 230 0 0 {name=l14 sig_type=std_logic lab=0}
C {devices/vsource.sym} -100 0 0 0 {name=Vsig value="dc 0 ac 1"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/res.sym} 500 -150 0 0 {name=Rdc value="1Meg noisy=0" m=1}
C {devices/lab_pin.sym} 500 -180 0 0 {name=l17 sig_type=std_logic lab=xdut.vg}
C {devices/lab_pin.sym} 500 -120 0 0 {name=l18 sig_type=std_logic lab=vout}
C {devices/code_shown.sym} -600 350 0 0 {name=CONTROL only_toplevel=true
value="* Rdc gives the floating virtual ground a DC path. At 125 C the open switches leak
* up to 6 nA into vg, which through 10 Mohm put vout 58 mV off vcm and voided the run,
* so Rdc is 1 Mohm. Its pole near 80 kHz lies where the loop gain is still high.
.param vcm=0.55 phase=1
.csparam vcm_level=\{vcm\}
.param phase1=\{phase == 1 ? vdd : 0\} phase2=\{phase == 2 ? vdd : 0\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  let full_scale = 0.5
  foreach phase 1 2
    alterparam phase = $phase
    reset
    op
    let centre_mv = 1000*(v(vout) - vcm_level)
    set centre$phase = $&centre_mv

    * BANDWIDTH
    * Phase 1 is the switch RC seen from vin across Cs. Phase 2 is the closed
    * loop, seen as vout following an AC step on vcm. S1's booster needs its clock
    * to lift the gate, so with p1d held high S1 is not bootstrapped here and reads
    * several times its clocked resistance. That moves bandwidth1 and S1's share of
    * the phase-1 noise, while the variance sampled on Cs stays near kT/Cs.
    if $phase = 1
      alter vcm acmag = 0
      alter vsig acmag = 1
      ac dec 50 1k 100G
      let response = db(v(xdut.cs_bot) - v(xdut.cs_top))
    else
      alter vcm acmag = 1
      alter vsig acmag = 0
      ac dec 50 1k 100G
      let response = db(v(vout))
    end
    meas ac bandwidth when response=-3 fall=1 >> measures.txt
    let upper = 100*bandwidth
    set bandwidth$phase = $&bandwidth

    * NOISE ACROSS CS
    noise v(xdut.cs_top, xdut.cs_bot) vsig dec 50 10 $&upper 1
    let variance = onoise_total^2
    set variance$phase = $&variance
    if $phase = 1
      * The sweep has 50 points a decade from 10 Hz, so point 250 is 1 MHz.
      let white = 1e9*noise1.onoise_spectrum[250]
      let at = noise1.frequency[250]
      echo \\"phase 1 density $&white nV/rtHz at $&at Hz\\"
    end
    print all > noise_phase$phase
  end

  * FIGURES
  let variance = $variance1 + $variance2
  let dr = 20*log10(full_scale/(2*sqrt(2))/sqrt(variance))
  let noise1_uv = 1e6*sqrt($variance1)
  let noise2_uv = 1e6*sqrt($variance2)
  let noise_uv = 1e6*sqrt(variance)
  let bandwidth1_mhz = $bandwidth1/1e6
  let bandwidth2_mhz = $bandwidth2/1e6
  if abs($centre1) > 50 | abs($centre2) > 50
    echo \\"no figures: vout sits $centre1 mV and $centre2 mV from vcm in the two phases\\"
  else
    echo \\"noise1_uv = $&noise1_uv\\"
    echo \\"noise2_uv = $&noise2_uv\\"
    echo \\"noise_uv = $&noise_uv\\"
    echo \\"bandwidth1_mhz = $&bandwidth1_mhz\\"
    echo \\"bandwidth2_mhz = $&bandwidth2_mhz\\"
    echo \\"dr_db = $&dr\\"
  end
.endc"}
