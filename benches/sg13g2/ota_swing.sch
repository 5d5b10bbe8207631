v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota output level sweep with inputs at vcm, open-loop gain at 1 Hz, XM6, XM7 and XM9 margins (schematic netlist only)} -300 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=Vcm value=\{vcm\}}
C {devices/lab_pin.sym} -200 -30 0 0 {name=l3 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -200 30 0 0 {name=l4 sig_type=std_logic lab=0}
C {devices/isource.sym} -100 0 0 0 {name=Ibias value=10u}
C {devices/lab_pin.sym} -100 -30 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 30 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} 0 0 0 0 {name=Vin value="dc 0 ac 1"}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l7 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l8 sig_type=std_logic lab=vcm}
C {kirnoise_ota.sym} 300 0 0 0 {name=xdut}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 1 {name=l10 sig_type=std_logic lab=0}
C {devices/lab_pin.sym} 270 -100 0 0 {name=l11 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 220 40 0 0 {name=l12 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l13 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 400 0 0 1 {name=l14 sig_type=std_logic lab=out}
C {devices/ind.sym} 550 -100 0 0 {name=Lfb value=1G m=1}
C {devices/lab_pin.sym} 550 -130 0 0 {name=l15 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 550 -70 0 0 {name=l16 sig_type=std_logic lab=inn}
C {devices/vsource.sym} 450 -100 0 0 {name=Vshift value=0}
C {devices/lab_pin.sym} 450 -130 0 0 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 450 -70 0 0 {name=l22 sig_type=std_logic lab=fb}
C {devices/capa.sym} 650 -100 0 0 {name=Cin value=1 m=1}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 750 0 0 0 {name=Cload value=1p m=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 750 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 200 0 0 {name=CONTROL only_toplevel=true
value=".param vcm=0.55
.csparam vcm_level=\{vcm\}

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  * SWEEP
  * Vshift sets out - inn at DC, so the DC loop holds out at vcm + shift while both
  * inputs stay at vcm. The integrator swings vcm -/+ 0.25 V, steps 4 to 24 of 28.
  * Every vector is made in the const plot first, so that it outlives each op and ac plot.
  setplot const
  let step = 0
  let sane = 1
  let level = 0
  let error_mv = 0
  let gain_db = 0
  let phase_deg = 0
  let xm6_mv = 0
  let xm7_mv = 0
  let xm9_mv = 0
  let xm14_mv = 0
  let shift = 0
  let gain_low_db = 0
  let gain_vcm_db = 0
  let gain_high_db = 0
  let least_gain_db = 1e3
  let least_gain_level = 0
  let least_xm6_mv = 1e6
  let least_xm6_level = 0
  let least_xm7_mv = 1e6
  let least_xm7_level = 0
  let least_xm9_mv = 1e6
  let least_xm9_level = 0
  let least_xm14_mv = 1e6
  let least_xm14_level = 0
  echo \\"out (V), gain at 1 Hz (dB), Vds - Vdsat of XM6, XM7, XM9 and XM14 (mV)\\"
  while step <= 28
    let shift = 0.025*step - 0.35
    let level = vcm_level + shift
    alter vshift dc = $&shift
    op
    let error_mv = 1000*(v(out) - level)
    * PSP gives vds and vdss positive on a PMOS too.
    let xm6_mv = 1000*(@n.xdut.xm6.nsg13_lv_pmos[vds] - @n.xdut.xm6.nsg13_lv_pmos[vdss])
    let xm7_mv = 1000*(@n.xdut.xm7.nsg13_lv_nmos[vds] - @n.xdut.xm7.nsg13_lv_nmos[vdss])
    let xm9_mv = 1000*(@n.xdut.xm9.nsg13_lv_nmos[vds] - @n.xdut.xm9.nsg13_lv_nmos[vdss])
    let xm14_mv = 1000*(@n.xdut.xm14.nsg13_lv_pmos[vds] - @n.xdut.xm14.nsg13_lv_pmos[vdss])
    ac lin 1 1 1
    * A railed output has no gain, and db of 0 is an ngspice error that would hide the reason.
    let gain_db = 20*log10(abs(v(out)/(v(inp) - v(vcm))) + 1e-20)
    let phase_deg = 180/pi*ph(v(out)/(v(inp) - v(vcm)))
    echo \\"$&level $&gain_db $&xm6_mv $&xm7_mv $&xm9_mv $&xm14_mv\\"

    * SANITY
    if abs(error_mv) > 50
      let sane = 0
      echo \\"no figures: out is $&error_mv mV from $&level V\\"
    end
    if abs(phase_deg) > 45
      let sane = 0
      echo \\"no figures: the phase at 1 Hz is $&phase_deg deg at $&level V\\"
    end

    * LEAST OVER THE SWING
    if step >= 4
      if step <= 24
        if gain_db < least_gain_db
          let least_gain_db = gain_db
          let least_gain_level = level
        end
        if xm6_mv < least_xm6_mv
          let least_xm6_mv = xm6_mv
          let least_xm6_level = level
        end
        if xm7_mv < least_xm7_mv
          let least_xm7_mv = xm7_mv
          let least_xm7_level = level
        end
        if xm9_mv < least_xm9_mv
          let least_xm9_mv = xm9_mv
          let least_xm9_level = level
        end
        if xm14_mv < least_xm14_mv
          let least_xm14_mv = xm14_mv
          let least_xm14_level = level
        end
      end
    end
    if step = 4
      let gain_low_db = gain_db
    end
    if step = 14
      let gain_vcm_db = gain_db
    end
    if step = 24
      let gain_high_db = gain_db
    end
    let step = step + 1
  end

  * FIGURES
  if sane = 1
    echo \\"gain_low_db = $&gain_low_db\\"
    echo \\"gain_vcm_db = $&gain_vcm_db\\"
    echo \\"gain_high_db = $&gain_high_db\\"
    echo \\"gain_least_db = $&least_gain_db\\"
    echo \\"xm6_margin_least_mv = $&least_xm6_mv\\"
    echo \\"xm7_margin_least_mv = $&least_xm7_mv\\"
    echo \\"xm9_margin_least_mv = $&least_xm9_mv\\"
    echo \\"xm14_margin_least_mv = $&least_xm14_mv\\"
    echo \\"least gain at $&least_gain_level V, least XM6 margin at $&least_xm6_level V, least XM7 margin at $&least_xm7_level V, least XM9 margin at $&least_xm9_level V, least XM14 margin at $&least_xm14_level V\\"
  end
.endc"}
