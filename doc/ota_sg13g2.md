# kirnoise_ota on SG13G2

kirnoise_ota on SG13G2 has the topology of the SKY130 OTA with two cascodes added. An NMOS pair (XM1, XM2) with a PMOS mirror load (XM3, XM4) drives a PMOS second stage (XM6) and a class-AB NMOS sink (XM7). XM14 cascodes XM6 and XM9 cascodes XM7, so the output node sees two cascoded devices. XM7's gate, sink_gate, follows o1 through the level-shift capacitor Cb (XC2) and takes its DC level from the bias diode XM8 through Rb (XR3, rhigh). Miller compensation is Cc (XC1) in series with Rz, an rsil resistor XR1 in series with an rppd resistor XR2. The schematic is designs/ota/sg13g2/kirnoise_ota.sch, the only place where a size is kept. The layout belongs to a later issue.

A small bias leg sets both cascode gates. XM13 mirrors the 10 uA reference at half a unit into the PMOS diode XM12, whose gate pbias biases XM14 directly and, through the copy XM11, feeds the NMOS diode XM10 that sets the gate of XM9.

inp is the non-inverting input. A rise at inp pulls o1 down and drives out up. The common mode is 0.55 V at every supply.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.2 V nominal, 1.08 to 1.32 V |
| vss | supply | ground |
| ibias | input | 10 uA reference current sourced into the pin, sunk by the diode XM8 |
| inp | input | non-inverting input, at vcm = 0.55 V |
| inn | input | inverting input, at vcm = 0.55 V |
| out | output | second-stage output |

The netlist's subcircuit line is `.subckt kirnoise_ota vdd vss ibias inp inn out`, the same as on SKY130.

## Sizes

The transistors are sg13_lv_nmos and sg13_lv_pmos. W is the total width of the instance and ng its number of fingers. No finger is wider than 10 um, because the kit's model gives a 100 um finger a fraction of the conductance of ten 10 um fingers.

| Instance | Device | W (um) | L (um) | ng | Role |
|---|---|---|---|---|---|
| XM1, XM2 | sg13_lv_nmos | 120 | 2 | 12 | input pair |
| XM3, XM4 | sg13_lv_pmos | 40 | 0.5 | 8 | mirror load |
| XM5 | sg13_lv_nmos | 112 | 1 | 14 | tail, 14 units of XM8 |
| XM8 | sg13_lv_nmos | 8 | 1 | 1 | bias diode |
| XM6 | sg13_lv_pmos | 120 | 0.5 | 12 | second stage |
| XM14 | sg13_lv_pmos | 120 | 0.5 | 12 | cascode of XM6, gate on pbias |
| XM7 | sg13_lv_nmos | 80 | 1 | 10 | class-AB sink, 10 units of XM8 |
| XM9 | sg13_lv_nmos | 160 | 0.5 | 16 | cascode of XM7, gate on cascode |
| XM13 | sg13_lv_nmos | 4 | 1 | 1 | half a unit of XM8, feeds pbias |
| XM12 | sg13_lv_pmos | 1 | 1 | 1 | diode at pbias |
| XM11 | sg13_lv_pmos | 1 | 1 | 1 | copy of XM12, feeds XM10 |
| XM10 | sg13_lv_nmos | 0.5 | 0.5 | 1 | diode at cascode |
| XR1 | rsil | 0.5 | 30 | | Rz, the part that rises with temperature |
| XR2 | rppd | 2 | 1 | | Rz, the fixed part |
| XC1 | cap_cmim | 25.8 | 25.8 | m = 4 | Cc, 4.01 pF at nominal |
| XC2 | cap_cmim | 22.36 | 22.36 | m = 4 | Cb, 3.01 pF at nominal |
| XR3 | rhigh | 0.5 | 24 | | Rb, 78 kohm at tt |

XC1 has its top plate (c0) on z and its bottom plate on out, and XC2 its top plate on sink_gate and its bottom plate on o1. Rz runs from o1 through XR1 to rz_mid and through XR2 to z. The resistor bodies sit on vss.

## Why two cascodes

The kit's lv NMOS has a low intrinsic gain, so the sink is cascoded as the plan asks (design review R16 and R34). The lv PMOS model gives the opposite picture, a self-gain several times that of the NMOS, which the kit's users report as unphysical (R44). The first OTA of this issue had no cascode on XM6 and leaned on that PMOS output resistance. `benches/pmos_gds.py`, which gives each PMOS the output conductance of an NMOS replica of the same size, current and drain voltage, left it at 45.0 dB at ss_hot against the 60 dB row (doc/benches.md, on the schematic of commit 5d5012c). The first stage cannot be cascoded at 1.08 V, so XM6 was.

XM14 takes its gate from pbias, which sits one Vsg of the narrow diode XM12 below vdd. At ss_hot that leaves XM6 43 mV and XM14 129 mV above the saturation edge at rest. With the cascode the pessimistic check keeps 61.1 dB at ss_hot. XM6 is short (0.5 um) because a longer XM6 adds gate capacitance at o1. In the trial xm6_long (176/0.75 um) the phase margin at ff_cold fell to 58.7 deg.

## Compensation

Above the Rb corner XM7's gate follows o1 through Cb, so the second stage works with gm_II = gm6 + k gm7, where k = Cb/(Cb + Cgg7) (design review R36). Rz is kept at or below 1/gm_II + 1/(2 gm1), which puts the zero at least twice above the crossover gm1/(2 pi Cc).

Over the grid gm_II moves with temperature by about 1.4 times, and a poly resistor of one kind cannot follow it. rsil rises by 3100 ppm/K in the kit's model while rppd hardly moves, so Rz is a series pair of the two. It reads 442 ohm at ff_cold and 802 ohm at ss_hot, while the limit moves from 627 to 986 ohm.

Cc is 4 pF, as the plan's SG13G2 section found. The cascode nodes add phase near the crossover, and in the trial cc_small (3.5 pF) the phase margin at ff_cold fell to 59.5 deg.

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.08 V, R and C wcs |
|---|---|---|---|---|
| gm1 | 1218 uS | 915 uS | 1561 uS | 1385 uS |
| gm6 | 1408 uS | 1193 uS | 1623 uS | 1523 uS |
| gm7 | 1592 uS | 1232 uS | 1942 uS | 1822 uS |
| k | 0.86 | 0.88 | 0.84 | 0.87 |
| gm_II | 2784 uS | 2274 uS | 3262 uS | 3117 uS |
| Cc | 4.01 pF | 4.41 pF | 3.61 pF | 4.41 pF |
| Rz | 586 ohm | 802 ohm | 442 ohm | 558 ohm |
| Rz limit | 770 ohm | 986 ohm | 627 ohm | 682 ohm |
| crossover gm1/(2 pi Cc) | 48.3 MHz | 33.0 MHz | 68.8 MHz | 50.0 MHz |
| zero | 175.0 MHz | 99.6 MHz | 324.6 MHz | 152.4 MHz |

## Class-AB sink and its cascode

At rest no current flows in Rb, so sink_gate sits at XM8's gate voltage and XM7 mirrors the bias leg 10 times. A kick of the virtual ground that lifts o1 turns XM6 down and lifts XM7's gate through Cb, so the output falls with a sink current well above its quiescent value. XM9 passes that current to out.

XM10 is a narrow diode (0.5/0.5 um at 4.3 uA), so the cascode gate sits high enough to leave XM7 53 mV above the saturation edge at ss_hot at rest, against 25 mV in the plan's probe. The price is paid at the bottom of the swing, where ota_swing finds XM9 62 mV into triode at out = 0.30 V at ss_hot. The gain there is still 65.9 dB.

The quiescent sink current under mismatch comes from the offset bench, which prints XM7's current in each of its 40 samples (plain_run's `--samples 40`, seeds 1 to 40).

| Corner | XM7 current, mean | sigma | least, greatest | vos mean, sigma |
|---|---|---|---|---|
| tt | 92.4 uA | 2.36 uA | 88.0, 97.6 uA | 1.93 mV, 0.59 mV |
| ss_hot | 96.7 uA | 1.83 uA | 93.2, 100.7 uA | 3.10 mV, 0.70 mV |
| ff_cold | 90.0 uA | 2.88 uA | 84.8, 96.5 uA | 1.33 mV, 0.52 mV |

The mean offset is systematic. XM6 runs at less than half the current density of the loads, so o1 sits above d1 at rest. The offset row holds the sigma, and the integrator's centring condition is unaffected (doc/integrator_sg13g2.md).

## Gain budget at ss_hot

From ota_op at ss_hot, with the cascoded output conductances worked out from the devices' gm and gds.

| Stage | Expression | Value |
|---|---|---|
| first | gm2/(gds2 + gds4) = 911/(35.2 + 10.3) uS | 20.0, 26.0 dB |
| PMOS side of out | gds6 gds14/gm14 = 37.5 x 21.6/1211 uS | 0.67 uS |
| NMOS side of out | gds7 gds9/gm9 = 67.4 x 112.5/1774 uS | 4.27 uS |
| second | gm6/(0.67 + 4.27) uS = 1193/4.94 | 241, 47.7 dB |
| product | | 73.7 dB |

ota_ac gives 75.1 dB at ss_hot, 1.4 dB above the product, because the hand figures leave out the body effect of both cascodes. The NMOS side now sets the output conductance, so the 64 dB target has 11 dB in hand.

The input side at ss_hot splits the 1.08 V supply into 0.28 V for the tail node, 0.31 V across the pair and 0.50 V across the loads (tail_v, d1_v in ota_op). The tail keeps 99 mV and the pair 132 mV above the saturation edge (design review R2).

## Results on the schematic

ota_ac, ota_swing, ota_load and pmos_gds at the locked corners and at ss, -40 C, 1.08 V with R and C at wcs.

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.08 V |
|---|---|---|---|---|
| gain (row 60 dB, target 64 dB at ss_hot) | 80.3 dB | 75.1 dB | 84.5 dB | 81.3 dB |
| UGBW (row 20 MHz) | 49.5 MHz | 33.5 MHz | 70.9 MHz | 52.3 MHz |
| PM (row 60 deg, target 65 deg) | 75.9 deg | 83.9 deg | 65.3 deg | 79.8 deg |
| gain margin (target 8 dB) | 7.1 dB | 7.1 dB | 6.5 dB | 6.9 dB |
| supply current of the OTA | 248.7 uA | 254.7 uA | 248.3 uA | 223.8 uA |
| gain at out = vcm - 0.25 V | 77.5 dB | 65.9 dB | 82.6 dB | 80.1 dB |
| gain at out = vcm + 0.25 V | 80.7 dB | 60.6 dB | 85.7 dB | 78.1 dB |
| gain with each PMOS at its NMOS gds (R44) | 66.6 dB | 61.1 dB | 71.6 dB | |
| PM into the phase-2 network | 88.8 deg | 90.5 deg | 86.3 deg | 90.8 deg |
| gain margin into the phase-2 network | 13.9 dB | 14.5 dB | 13.0 dB | 13.4 dB |
| PM into 2.5 pF | 59.6 deg | 69.6 deg | 47.4 deg | 63.5 deg |

Every row holds. Two targets are missed:

- The gain margin into 1 pF is 6.5 to 7.1 dB at the locked corners against the 8 dB target, and 5.3 dB at the worst grid point. The lag reaches 180 deg near 180 to 220 MHz, where the left-half-plane zero has flattened the gain. In the trial rz_short (XR1 at 24 um) the phase margin at ff_cold fell to 61.3 deg while the gain margin at the worst grid point rose only to 6.1 dB. In xm14_short (XM14 at 84/0.35 um) the gain margin at ff_cold rose to 7.4 dB but the pessimistic gain fell to 60.2 dB. Into the phase-2 network, where the OTA works in the integrator, the margin is 13 dB or more.
- The phase margin into 2.5 pF is 47.4 deg at ff_cold. The integrator presents about 2.1 pF only through its feedback network, where the margin is 86 deg.

## Crossing grid

ota_ac and ota_op run on the schematic at all 405 points of the grid (`make grid-sg13g2`, build/grid_sg13g2/tables.md). Point names read PROCESS_TEMP_SUPPLY_rRES_cCAP in the kit's own corner words, as ff_m40_1v32_rwcs_cbcs for ff, -40 C, 1.32 V, R at wcs and C at bcs.

| Figure | Worst over 405 points | Point | Limit | Design target | Points past the target |
|---|---|---|---|---|---|
| gain | 75.1 dB | ss, 125 C, 1.08 V, R and C typ | at least 60 dB | 64 dB at ss_hot | none |
| UGBW | 31.8 MHz | ss, 125 C, 1.08 V, R bcs, C wcs | at least 20 MHz | | |
| PM | 64.5 deg | ff, -40 C, 1.08 V, R and C bcs | at least 60 deg | 65 deg | 4, all at -40 C with R and C bcs, the least 0.5 deg short |
| gain margin | 5.3 dB | ff, -40 C, 1.32 V, R wcs, C bcs | | 8 dB | 355 |
| supply current of the OTA | 277.0 uA | ff, 125 C, 1.32 V, R bcs, C typ | | | |
| least Vds - Vdsat of a conducting device | 20.5 mV | ff, 125 C, 1.08 V, R and C typ | | | |
| Rz margin to its limit (R36) | 64.8 ohm | ff, -40 C, 1.32 V, R and C wcs | at least 0 | | |
| XM7's margin at rest | 40.0 mV | ff, 27 C, 1.08 V, R bcs, C typ | | | |

Every row holds at every point. The zero lies between 93.0 and 376.7 MHz and the crossover between 33.0 and 68.8 MHz over the grid, and gm_II between 2246 and 3310 uS. The phase margin is least where R and C are both at bcs at -40 C, where Cc is smallest and Rz lowest. The gain margin is least with R at wcs and C at bcs, the case of the shelf that design review R37 names. It runs below the target at 355 points, which is the miss stated above.

## Runs

Each figure above comes from one of these commands on the schematic netlist of this commit, after `make netlists`.

```
L=signoff/integrator_sg13g2.limits.toml; N=build/ota/sg13g2/kirnoise_ota.spice
python3 benches/plain_run.py benches/sg13g2/ota_ac.spice --limits $L --corner ss_hot --netlist $N \
  --out build/runs/ota_ac/ss_hot --post "python3 benches/margins.py"
python3 benches/plain_run.py benches/sg13g2/ota_op.spice --limits $L --corner ss_hot --netlist $N --out build/runs/ota_op/ss_hot
python3 benches/plain_run.py benches/sg13g2/ota_swing.spice --limits $L --corner ss_hot --netlist $N --out build/runs/ota_swing/ss_hot
python3 benches/plain_run.py benches/sg13g2/ota_load.spice --limits $L --corner ss_hot --netlist $N --out build/runs/ota_load/ss_hot
python3 benches/plain_run.py benches/sg13g2/offset.spice --limits $L --corner ss_hot --netlist $N --samples 40 --out build/runs/offset/ss_hot
python3 benches/pmos_gds.py --netlist $N --op-deck benches/sg13g2/ota_op.spice --ac-deck benches/sg13g2/ota_ac.spice \
  --corner ss_hot --limits $L --out build/runs/pmos_gds/ss_hot
make grid-sg13g2
```

The other corners take tt, ff_cold or ss_m40_1v08_rwcs_cwcs for ss_hot.

### Trials

Each trial changes the schematic netlist with benches/trial.py and runs ota_ac at ff_cold, ff_m40_1v08_rbcs_cbcs and ff_m40_1v32_rwcs_cbcs and pmos_gds at ss_hot.

| Trial | Change | PM at ff_cold | gain margin at ff_m40_1v32_rwcs_cbcs | pessimistic gain at ss_hot |
|---|---|---|---|---|
| this design | | 65.3 deg | 5.3 dB | 61.1 dB |
| xm6_long | XM6 176/0.75 um, ng 22 | 58.7 deg | 4.8 dB | 61.9 dB |
| rz_short | XR1 24 um | 61.3 deg | 6.1 dB | 61.1 dB |
| xm14_short | XM14 84/0.35 um | 66.5 deg | 6.2 dB | 60.2 dB |
| cc_small | XC1 24.15 um square, 3.5 pF | 59.5 deg | 5.0 dB | 61.1 dB |

```
python3 benches/trial.py build/ota/sg13g2/kirnoise_ota.spice --subckt kirnoise_ota \
  --set XM6:w=176u,l=0.75u,ng=22 --out build/trials/xm6_long/kirnoise_ota.spice
python3 benches/plain_run.py benches/sg13g2/ota_ac.spice --limits $L --corner ff_cold \
  --netlist build/trials/xm6_long/kirnoise_ota.spice --out build/trials/xm6_long/ota_ac/ff_cold
```

The others take `--set XR1:l=24u`, `--set XM14:w=84u,l=0.35u` and `--set XC1:w=24.15u,l=24.15u`.

## What is open

- The layout, its extraction and the Cc/5 fault on SG13G2 (signoff/pending).
- The gain-margin target above.
