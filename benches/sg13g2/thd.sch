v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_integrator THD in the k = 1/8 bench loop, 0.5 Vpp out at 3 fs/64 and 11 fs/64} -600 -300 0 0 0.4 0.4 {}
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
C {devices/vsource.sym} -100 0 0 0 {name=Vsig value="SIN(0 \{amplitude\} \{bin/(64*period)\})"}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l15 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -100 30 0 0 {name=l16 sig_type=std_logic lab=vcm}
C {devices/vcvs.sym} 50 -60 0 0 {name=Eloop value=-0.125}
C {devices/lab_pin.sym} 50 -90 0 0 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 50 -30 0 0 {name=l18 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 10 -80 0 0 {name=l19 sig_type=std_logic lab=vout}
C {devices/lab_pin.sym} 10 -40 0 0 {name=l30 sig_type=std_logic lab=vcm}
C {devices/code_shown.sym} -600 350 0 0 {name=CONTROL only_toplevel=true
value="* The loop's gain at bin b is 1/|1 - (1 - k) exp(-j 2 pi b/64)|, so the input
* amplitude below gives swing at the output.
.param vcm=0.55 period=100n k=0.125 swing=0.25 bin=3
.param amplitude=\{swing*sqrt(1 + (1 - k)**2 - 2*(1 - k)*cos(2*3.14159265358979*bin/64))\}

* At the default reltol of 1e-3 single bins of the record carry a numerical floor
* of -65 to -80 dBc, so the run takes 1e-4. The output starts near a rail and the
* loop decays by 1 - k a period, so the record waits 128 periods for the residue.
.param tolerance=1e-4 settling=128
.options reltol=\{tolerance\}
.csparam vcm_level=\{vcm\} settling_periods=\{settling\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  let centred = 0
  foreach bin 3 11
    alterparam bin = $bin
    reset

    * reset forgets earlier save commands, so they follow it. The tail XM5 and the
    * sink pair XM7 and XM9 run closest to the triode edge at the output trough
    * (R26), so their Vds - Vdsat is kept over the record.
    save vout
    save @n.xdut.xota.xm5.nsg13_lv_nmos[vds] @n.xdut.xota.xm5.nsg13_lv_nmos[vdss]
    save @n.xdut.xota.xm7.nsg13_lv_nmos[vds] @n.xdut.xota.xm7.nsg13_lv_nmos[vdss]
    save @n.xdut.xota.xm9.nsg13_lv_nmos[vds] @n.xdut.xota.xm9.nsg13_lv_nmos[vdss]
    let stop = (settling_periods + 65)*100n
    tran 0.2n $&stop

    * SAMPLES
    * 64 samples after the settling periods, each 1 ns before p2 falls.
    let samples = vector(64)
    let index = 0
    while index < 64
      let at = (settling_periods + index)*100n + 94.5n
      meas tran sample find v(vout) at=$&at >> measures.txt
      let samples[index] = sample - vcm_level
      let index = index + 1
    end

    * MARGINS
    let record_start = settling_periods*100n
    let record_end = (settling_periods + 64)*100n
    let margin5 = @n.xdut.xota.xm5.nsg13_lv_nmos[vds] - @n.xdut.xota.xm5.nsg13_lv_nmos[vdss]
    let margin7 = @n.xdut.xota.xm7.nsg13_lv_nmos[vds] - @n.xdut.xota.xm7.nsg13_lv_nmos[vdss]
    let margin9 = @n.xdut.xota.xm9.nsg13_lv_nmos[vds] - @n.xdut.xota.xm9.nsg13_lv_nmos[vdss]
    meas tran least5 min margin5 from=$&record_start to=$&record_end >> measures.txt
    meas tran least7 min margin7 from=$&record_start to=$&record_end >> measures.txt
    meas tran least9 min margin9 from=$&record_start to=$&record_end >> measures.txt
    let least5_mv = 1000*least5
    let least7_mv = 1000*least7
    let least9_mv = 1000*least9
    set least5_$bin = $&least5_mv
    set least7_$bin = $&least7_mv
    set least9_$bin = $&least9_mv

    * SANITY
    let centre_mv = 1000*mean(samples)
    if abs(centre_mv) > 50
      echo \\"no figures: at bin $bin vout is centred $&centre_mv mV from vcm\\"
    else
      let centred = centred + 1
      echo \\"bin $bin centred $&centre_mv mV from vcm\\"
      echo \\"bin $bin least Vds - Vdsat over the record: XM5 $&least5_mv mV, XM7 $&least7_mv mV, XM9 $&least9_mv mV\\"
      let index = 0
      while index < 64
        let value = samples[index]
        echo \\"thd_sample $bin $&index $&value\\"
        let index = index + 1
      end
    end
  end

  * FIGURES
  * The least of the two records, printed only when both were centred.
  if centred = 2
    let xm5_least = $least5_3
    if $least5_11 < $least5_3
      let xm5_least = $least5_11
    end
    let xm7_least = $least7_3
    if $least7_11 < $least7_3
      let xm7_least = $least7_11
    end
    let xm9_least = $least9_3
    if $least9_11 < $least9_3
      let xm9_least = $least9_11
    end
    echo \\"xm5_margin_least_mv = $&xm5_least\\"
    echo \\"xm7_margin_least_mv = $&xm7_least\\"
    echo \\"xm9_margin_least_mv = $&xm9_least\\"
  end
.endc"}
