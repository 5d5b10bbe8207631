v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota operating point, same loop as ota_ac, named devices (schematic netlist only)} -300 -300 0 0 0.4 0.4 {}
C {devices/vsource.sym} -300 0 0 0 {name=Vdd value=\{vdd\}}
C {devices/lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {devices/vsource.sym} -200 0 0 0 {name=Vcm value=0.9}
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
value=".control
  op
  let offset_mv = 1000*(v(out) - v(vcm))
  if abs(offset_mv) > 50
    echo \\"no figures: out is $&offset_mv mV from vcm\\"
  else
    * NODES
    let idd_ua = -1e6*i(vdd)
    echo \\"idd_ua = $&idd_ua\\"
    echo \\"out_offset_mv = $&offset_mv\\"
    foreach node vdd vcm inp inn out ibias
      let node_v = v(\{$node\})
      echo \\"\{$node\}_v = $&node_v\\"
    end
    foreach node d1 o1 tail z
      let node_v = v(xdut.\{$node\})
      echo \\"\{$node\}_v = $&node_v\\"
    end

    * COMPENSATION
    * The MIM model has no temperature term, so the instance value is Cc at every corner.
    * The resistor's instance value leaves out its temperature coefficients, so Rz is not printed.
    let cc_pf = 1e12*@c.xdut.xc1.c1[capacitance]
    echo \\"cc_pf = $&cc_pf\\"

    * DEVICES
    * vds and vdsat are magnitudes for both device types, so the margin is vds - vdsat.
    * vth is printed as a magnitude too.
    foreach dev xm1 xm2 xm5 xm7 xm8
      set devpath = @m.xdut.\{$dev\}.msky130_fd_pr__nfet_01v8
      let id_ua = 1e6*\{$devpath\}[id]
      let gm_us = 1e6*\{$devpath\}[gm]
      let gds_us = 1e6*\{$devpath\}[gds]
      let gm_id = gm_us/id_ua
      let margin_mv = 1000*(\{$devpath\}[vds] - \{$devpath\}[vdsat])
      let vth_v = abs(\{$devpath\}[vth])
      echo \\"\{$dev\}_id_ua = $&id_ua\\"
      echo \\"\{$dev\}_gm_us = $&gm_us\\"
      echo \\"\{$dev\}_gds_us = $&gds_us\\"
      echo \\"\{$dev\}_gm_id = $&gm_id\\"
      echo \\"\{$dev\}_margin_mv = $&margin_mv\\"
      echo \\"\{$dev\}_vth_v = $&vth_v\\"
    end
    foreach dev xm3 xm4 xm6
      set devpath = @m.xdut.\{$dev\}.msky130_fd_pr__pfet_01v8
      let id_ua = 1e6*\{$devpath\}[id]
      let gm_us = 1e6*\{$devpath\}[gm]
      let gds_us = 1e6*\{$devpath\}[gds]
      let gm_id = gm_us/id_ua
      let margin_mv = 1000*(\{$devpath\}[vds] - \{$devpath\}[vdsat])
      let vth_v = abs(\{$devpath\}[vth])
      echo \\"\{$dev\}_id_ua = $&id_ua\\"
      echo \\"\{$dev\}_gm_us = $&gm_us\\"
      echo \\"\{$dev\}_gds_us = $&gds_us\\"
      echo \\"\{$dev\}_gm_id = $&gm_id\\"
      echo \\"\{$dev\}_margin_mv = $&margin_mv\\"
      echo \\"\{$dev\}_vth_v = $&vth_v\\"
    end
  end
.endc"}
