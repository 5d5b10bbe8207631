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
value=".param vcm=0.55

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
    foreach node d1 o1 tail z rz_mid sink_gate sink cascode pbias stack
      let node_v = v(xdut.\{$node\})
      echo \\"\{$node\}_v = $&node_v\\"
    end

    * CAPACITORS
    * The instance value of the MIM core, at the corner's capacitor section and temperature.
    let cc_pf = 1e12*@c.xdut.xc1.c1[capacitance]
    let cb_pf = 1e12*@c.xdut.xc2.c1[capacitance]
    echo \\"cc_pf = $&cc_pf\\"
    echo \\"cb_pf = $&cb_pf\\"

    * DEVICES
    * SG13G2's transistors are PSP 103 devices loaded with OSDI, n.xdut.xmN.nsg13_lv_nmos
    * inside the kit's subcircuit. PSP names the drain current ids and the saturation
    * voltage vdss, and gives ids, vds, vdss and vth positive on a PMOS as well, so the
    * margin is vds - vdss for both types. vth is printed as a magnitude all the same.
    * PSP gives cgs and cgd positive. Its cgg leaves out the overlaps cgsol and cgdol,
    * which the gate sees as well, printed as cgso_ff and cgdo_ff.
    foreach kind 1 2
      if $kind = 1
        set devices = ( xm1 xm2 xm5 xm7 xm8 xm9 xm10 xm13 )
        set model = nsg13_lv_nmos
      else
        set devices = ( xm3 xm4 xm6 xm14 xm11 xm12 )
        set model = nsg13_lv_pmos
      end
      foreach dev $devices
        set devpath = @n.xdut.\{$dev\}.\{$model\}
        let id_ua = 1e6*\{$devpath\}[ids]
        let gm_us = 1e6*\{$devpath\}[gm]
        let gds_us = 1e6*\{$devpath\}[gds]
        let gm_id = gm_us/id_ua
        let margin_mv = 1000*(\{$devpath\}[vds] - \{$devpath\}[vdss])
        let vth_v = abs(\{$devpath\}[vth])
        let cgg_ff = 1e15*\{$devpath\}[cgg]
        let cgs_ff = 1e15*\{$devpath\}[cgs]
        let cgd_ff = 1e15*\{$devpath\}[cgd]
        let cgso_ff = 1e15*\{$devpath\}[cgsol]
        let cgdo_ff = 1e15*\{$devpath\}[cgdol]
        let cjd_ff = 1e15*\{$devpath\}[cjd]
        let cjs_ff = 1e15*\{$devpath\}[cjs]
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
    end

    * COMPENSATION
    * Above the Rb corner XM7's gate follows o1 through Cb, so the second stage works with
    * gm_II = gm6 + k gm7, where k = Cb/(Cb + Cgg7) counts XM7's overlaps. XM7's signal
    * current reaches out through the cascode XM9. Rz must stay at or below
    * 1/gm_II + 1/(2 gm1), which keeps the zero twice above the crossover.
    setplot const
    let gm1 = (@n.xdut.xm1.nsg13_lv_nmos[gm] + @n.xdut.xm2.nsg13_lv_nmos[gm])/2
    let gm6 = @n.xdut.xm6.nsg13_lv_pmos[gm]
    let gm7 = @n.xdut.xm7.nsg13_lv_nmos[gm]
    let cgg7 = @n.xdut.xm7.nsg13_lv_nmos[cgg] + @n.xdut.xm7.nsg13_lv_nmos[cgsol] + @n.xdut.xm7.nsg13_lv_nmos[cgdol]
    let cb = @c.xdut.xc2.c1[capacitance]
    let cc = @c.xdut.xc1.c1[capacitance]
    let k_sink = cb/(cb + cgg7)
    let gm_ii = gm6 + k_sink*gm7
    let rz_limit_ohm = 1/gm_ii + 1/(2*gm1)
    let crossover_mhz = 1e-6*gm1/(2*pi*cc)
    let gm1_us = 1e6*gm1
    let gm_ii_us = 1e6*gm_ii
    echo \\"gm1_us = $&gm1_us\\"
    echo \\"k_sink = $&k_sink\\"
    echo \\"gm_ii_us = $&gm_ii_us\\"
    echo \\"rz_limit_ohm = $&rz_limit_ohm\\"
    echo \\"crossover_mhz = $&crossover_mhz\\"

    * RESISTORS
    * The kit's resistors are r3_cmc devices loaded with OSDI, which report no resistance at
    * the operating point. So Itest_rb and Itest_rz, which reach the inner nodes by their
    * flattened names, draw a small current through Rb (XR3) and Rz (XR1 and XR2 in series)
    * in an op of their own, and the value is the drop over that current. Both drops stay
    * below 20 mV, so the loop keeps close to its operating point.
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
