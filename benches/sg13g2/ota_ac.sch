v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota open loop into 1 pF, DC loop closed by Lfb and Cin} -300 -300 0 0 0.4 0.4 {}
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
C {devices/lab_pin.sym} 550 -130 0 0 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 550 -70 0 0 {name=l16 sig_type=std_logic lab=inn}
C {devices/capa.sym} 650 -100 0 0 {name=Cin value=1 m=1}
C {devices/lab_pin.sym} 650 -130 0 0 {name=l17 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 650 -70 0 0 {name=l18 sig_type=std_logic lab=vcm}
C {devices/capa.sym} 750 0 0 0 {name=Cload value=1p m=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l19 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 750 30 0 0 {name=l20 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 200 0 0 {name=CONTROL only_toplevel=true
value=".param vcm=0.55

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

  * OPERATING POINT
  op
  * SG13G2's transistors are PSP 103 devices loaded with OSDI, which show lists under n
  * with the drain current ids and the saturation voltage vdss.
  echo \\"operating point of every MOS device\\"
  show n : ids gm gds vds vdss
  let offset_mv = 1000*(v(out) - v(vcm))
  let idd_ua = -1e6*i(vdd)
  setplot const
  let op_offset_mv = op1.offset_mv
  let op_idd_ua = op1.idd_ua

  * OPEN-LOOP RESPONSE
  ac dec 50 1 10G
  let gain = v(out)/(v(inp) - v(vcm))
  let gain_db = db(gain)
  let phase_deg = cph(gain)*180/pi
  let points = length(gain_db)
  let gain_last_db = gain_db[points - 1]
  meas ac gain_1hz_db find gain_db at=1 >> measures.txt
  meas ac phase_1hz find phase_deg at=1 >> measures.txt

  * SANITY
  * The DC loop must hold out near vcm, and the 1 Hz phase must show a non-inverting
  * drive below the first pole. Otherwise no figure is printed.
  let sane = 1
  if abs(op_offset_mv) > 50
    let sane = 0
    echo \\"no figures: out is $&op_offset_mv mV from vcm\\"
  end
  if abs(phase_1hz) > 45
    let sane = 0
    echo \\"no figures: the phase at 1 Hz is $&phase_1hz deg\\"
  end

  * FIGURES
  if sane = 1
    echo \\"gain_db = $&gain_1hz_db\\"
    echo \\"phase_1hz_deg = $&phase_1hz\\"
    echo \\"idd_ua = $&op_idd_ua\\"
    if gain_1hz_db > 0
      if gain_last_db < 0
        meas ac ugbw when gain_db=0 >> measures.txt
        meas ac phase_ugbw find phase_deg at=$&ugbw >> measures.txt
        let ugbw_mhz = ugbw/1e6
        let lag_deg = phase_1hz - phase_ugbw
        let pm = 180 - lag_deg
        echo \\"ugbw_mhz = $&ugbw_mhz\\"
        echo \\"lag at ugbw from 1 Hz: $&lag_deg deg\\"
        if pm < 0
          echo \\"no pm_deg: $&pm deg is below 0\\"
        else
          if pm > 180
            echo \\"no pm_deg: $&pm deg is above 180\\"
          else
            echo \\"pm_deg = $&pm\\"
          end
        end
      end

      * GAIN MARGIN
      let lag = phase_1hz - phase_deg
      if vecmax(lag) >= 180
        meas ac turn when lag=180 cross=1 >> measures.txt
        meas ac turn_db find gain_db at=$&turn >> measures.txt
        let turn_mhz = turn/1e6
        let gm = -turn_db
        echo \\"lag of 180 deg at $&turn_mhz MHz\\"
        echo \\"gm_db = $&gm\\"
      else
        echo \\"no gm_db: the lag stays below 180 deg up to 10 GHz\\"
      end
    end
  end
.endc"}
