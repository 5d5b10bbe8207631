v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {kirnoise_ota operating point, same loop as ota_ac, named devices and inner nodes (schematic netlist only)} -300 -300 0 0 0.4 0.4 {}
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
C {devices/isource.sym} 850 0 0 0 {name=Itest_rb value=0}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l21 sig_type=std_logic lab=xdut.sink_gate}
C {devices/lab_pin.sym} 850 30 0 0 {name=l22 sig_type=std_logic lab=0}
C {devices/isource.sym} 950 0 0 0 {name=Itest_rz value=0}
C {devices/lab_pin.sym} 950 -30 0 0 {name=l23 sig_type=std_logic lab=xdut.z}
C {devices/lab_pin.sym} 950 30 0 0 {name=l24 sig_type=std_logic lab=0}
C {devices/code_shown.sym} -300 200 0 0 {name=CONTROL only_toplevel=true
value=".param vcm=0.9

.control
  * ngspice sets its OpenMP threads at circuit setup from num_threads, two when
  * it is unset, and that overrides OMP_NUM_THREADS.
  set num_threads=1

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
    foreach node d1 o1 tail z sink_gate
      let node_v = v(xdut.\{$node\})
      echo \\"\{$node\}_v = $&node_v\\"
    end

    * CAPACITORS
    * The MIM model has no temperature term, so the instance value is the capacitance at every corner.
    let cc_pf = 1e12*@c.xdut.xc1.c1[capacitance]
    let cb_pf = 1e12*@c.xdut.xc2.c1[capacitance]
    echo \\"cc_pf = $&cc_pf\\"
    echo \\"cb_pf = $&cb_pf\\"

    * DEVICES
    * vds and vdsat are magnitudes for both device types, so the margin is vds - vdsat.
    * vth is printed as a magnitude too.
    * BSIM4 gives cgs and cgd as dQg/dVs and dQg/dVd, negative in a working device, so they are printed negated.
    * Its cgg leaves out the overlaps cgso and cgdo, which the gate sees as well.
    foreach dev xm1 xm2 xm5 xm7 xm8
      set devpath = @m.xdut.\{$dev\}.msky130_fd_pr__nfet_01v8
      let id_ua = 1e6*\{$devpath\}[id]
      let gm_us = 1e6*\{$devpath\}[gm]
      let gds_us = 1e6*\{$devpath\}[gds]
      let gm_id = gm_us/id_ua
      let margin_mv = 1000*(\{$devpath\}[vds] - \{$devpath\}[vdsat])
      let vth_v = abs(\{$devpath\}[vth])
      let cgg_ff = 1e15*\{$devpath\}[cgg]
      let cgs_ff = -1e15*\{$devpath\}[cgs]
      let cgd_ff = -1e15*\{$devpath\}[cgd]
      let cgso_ff = 1e15*\{$devpath\}[cgso]
      let cgdo_ff = 1e15*\{$devpath\}[cgdo]
      let cjd_ff = 1e15*\{$devpath\}[capbd]
      let cjs_ff = 1e15*\{$devpath\}[capbs]
      echo \\"\{$dev\}_id_ua = $&id_ua\\"
      echo \\"\{$dev\}_gm_us = $&gm_us\\"
      echo \\"\{$dev\}_gds_us = $&gds_us\\"
      echo \\"\{$dev\}_gm_id = $&gm_id\\"
      echo \\"\{$dev\}_margin_mv = $&margin_mv\\"
      echo \\"\{$dev\}_vth_v = $&vth_v\\"
      echo \\"\{$dev\}_cgg_ff = $&cgg_ff\\"
      echo \\"\{$dev\}_cgs_ff = $&cgs_ff\\"
      echo \\"\{$dev\}_cgd_ff = $&cgd_ff\\"
      echo \\"\{$dev\}_cgso_ff = $&cgso_ff\\"
      echo \\"\{$dev\}_cgdo_ff = $&cgdo_ff\\"
      echo \\"\{$dev\}_cjd_ff = $&cjd_ff\\"
      echo \\"\{$dev\}_cjs_ff = $&cjs_ff\\"
    end
    foreach dev xm3 xm4 xm6
      set devpath = @m.xdut.\{$dev\}.msky130_fd_pr__pfet_01v8
      let id_ua = 1e6*\{$devpath\}[id]
      let gm_us = 1e6*\{$devpath\}[gm]
      let gds_us = 1e6*\{$devpath\}[gds]
      let gm_id = gm_us/id_ua
      let margin_mv = 1000*(\{$devpath\}[vds] - \{$devpath\}[vdsat])
      let vth_v = abs(\{$devpath\}[vth])
      let cgg_ff = 1e15*\{$devpath\}[cgg]
      let cgs_ff = -1e15*\{$devpath\}[cgs]
      let cgd_ff = -1e15*\{$devpath\}[cgd]
      let cgso_ff = 1e15*\{$devpath\}[cgso]
      let cgdo_ff = 1e15*\{$devpath\}[cgdo]
      let cjd_ff = 1e15*\{$devpath\}[capbd]
      let cjs_ff = 1e15*\{$devpath\}[capbs]
      echo \\"\{$dev\}_id_ua = $&id_ua\\"
      echo \\"\{$dev\}_gm_us = $&gm_us\\"
      echo \\"\{$dev\}_gds_us = $&gds_us\\"
      echo \\"\{$dev\}_gm_id = $&gm_id\\"
      echo \\"\{$dev\}_margin_mv = $&margin_mv\\"
      echo \\"\{$dev\}_vth_v = $&vth_v\\"
      echo \\"\{$dev\}_cgg_ff = $&cgg_ff\\"
      echo \\"\{$dev\}_cgs_ff = $&cgs_ff\\"
      echo \\"\{$dev\}_cgd_ff = $&cgd_ff\\"
      echo \\"\{$dev\}_cgso_ff = $&cgso_ff\\"
      echo \\"\{$dev\}_cgdo_ff = $&cgdo_ff\\"
      echo \\"\{$dev\}_cjd_ff = $&cjd_ff\\"
      echo \\"\{$dev\}_cjs_ff = $&cjs_ff\\"
    end

    * COMPENSATION
    * Above the Rb corner XM7's gate follows o1 through Cb, so the second stage works with
    * gm_II = gm6 + k gm7, where k = Cb/(Cb + Cgg7) counts XM7's overlaps. Rz must stay at
    * or below 1/gm_II + 1/(2 gm1), which keeps the zero twice above the crossover.
    setplot const
    let gm1 = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm2.msky130_fd_pr__nfet_01v8[gm])/2
    let gm6 = @m.xdut.xm6.msky130_fd_pr__pfet_01v8[gm]
    let gm7 = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[gm]
    let cgg7 = @m.xdut.xm7.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xm7.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xm7.msky130_fd_pr__nfet_01v8[cgdo]
    let cb = @c.xdut.xc2.c1[capacitance]
    let cc = @c.xdut.xc1.c1[capacitance]
    let k_sink = cb/(cb + cgg7)
    let gm_ii = gm6 + k_sink*gm7
    let rz_limit_ohm = 1/gm_ii + 1/(2*gm1)
    let crossover_mhz = 1e-6*gm1/(2*pi*cc)
    let gm1_us = 1e6*gm1
    let gm_ii_us = 1e6*gm_ii
    let xm9_ohm = 1/@m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[gds]
    echo \\"gm1_us = $&gm1_us\\"
    echo \\"k_sink = $&k_sink\\"
    echo \\"gm_ii_us = $&gm_ii_us\\"
    echo \\"rz_limit_ohm = $&rz_limit_ohm\\"
    echo \\"crossover_mhz = $&crossover_mhz\\"
    echo \\"xm9_ohm = $&xm9_ohm\\"

    * RESISTORS
    * ngspice reports the kit resistor's inner elements without their temperature coefficients,
    * and the xhigh_po body is a behavioural source with no value to ask for. So Itest_rb and
    * Itest_rz, which reach the inner nodes by their flattened names, draw a small current
    * through Rb and Rz in an op of their own, and the value is the drop over that current.
    * Both drops stay below 20 mV, so the loop keeps close to its operating point.
    * ngspice also drops the model tc of the xhigh_po body, so Rb follows the resistor corner
    * but hardly the temperature.
    set rb_test_a = 1e-8
    set rz_test_a = 1e-6
    alter itest_rb dc = $rb_test_a
    op
    let rb_kohm = 1e-3*(v(ibias) - v(xdut.sink_gate))/$rb_test_a
    echo \\"rb_kohm = $&rb_kohm\\"
    alter itest_rb dc = 0
    alter itest_rz dc = $rz_test_a
    op
    let rz_ohm = (v(xdut.o1) - v(xdut.z))/$rz_test_a
    echo \\"rz_ohm = $&rz_ohm\\"
    alter itest_rz dc = 0

    * ZERO
    let rz_margin_ohm = const.rz_limit_ohm - rz_ohm
    let lead_ohm = rz_ohm - 1/const.gm_ii
    echo \\"rz_margin_ohm = $&rz_margin_ohm\\"
    if lead_ohm > 0
      let zero_mhz = 1e-6/(2*pi*const.cc*lead_ohm)
      echo \\"zero_mhz = $&zero_mhz\\"
    else
      let rhp_zero_mhz = -1e-6/(2*pi*const.cc*lead_ohm)
      echo \\"rhp_zero_mhz = $&rhp_zero_mhz\\"
    end
  end
.endc"}
