# kirnoise_integrator on SG13G2

kirnoise_integrator on SG13G2 is the stray-insensitive, delaying, non-inverting integrator of the SKY130 block, H(z) = (Cs/Cf) z^-1/(1 - z^-1) with Cs = Cf = 2 pF, around the SG13G2 kirnoise_ota (doc/ota_sg13g2.md). The schematic is designs/integrator/sg13g2/kirnoise_integrator.sch, with its switch cells kirnoise_bootstrap.sch, kirnoise_tgate_bottom.sch and kirnoise_tgate_top.sch beside it. Every size is kept there. The layout belongs to a later issue, so every figure below is on the schematic.

The clocking is that of the SKY130 block. p1 falls before p1d, so S3 opens first and fixes the charge on Cs, and the two phase pairs never overlap.

| Switch | Instance | Cell | Connects | Closed during |
|---|---|---|---|---|
| S1 | xs1 | kirnoise_bootstrap | vin to cs_bot | p1d |
| S2 | xs2 | kirnoise_tgate_bottom | cs_bot to vcm | p2d |
| S3 | xs3 | kirnoise_tgate_top | cs_top to vcm | p1 |
| S4 | xs4 | kirnoise_tgate_top | cs_top to vg | p2 |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
| ibias | input | 10 uA reference current sourced into the pin |
| vcm | input | analog ground, 0.55 V, also the OTA's non-inverting input |
| vin | input | signal, 0.5 Vpp full scale about vcm. The THD row covers inputs up to 11 fs/64 (1.72 MHz). |
| vout | output | integrator output |
| p1, p1d, p2, p2d | input | non-overlapping clock phases, full swing, 10 MHz |

The subcircuit line is `.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d`, as on SKY130, and the inner nets cs_top, cs_bot and vg keep their names for the benches.

## Devices

| Instance | Device | Size | Role |
|---|---|---|---|
| XC1 | cap_cmim | 8 units of 12.91 by 12.91 um | Cs, 2.02 pF at nominal, top plate on cs_top |
| XC2 | cap_cmim | 8 units of 12.91 by 12.91 um | Cf, top plate on vg, bottom plate on vout |
| xs1 | kirnoise_bootstrap | sg13_lv_nmos 24/0.13 um, 4 fingers, as the switch, a 1.00 pF cap_cmim of 25.8 um square, 15 small devices | S1 |
| xs2 | kirnoise_tgate_bottom | sg13_lv_nmos 36/1.5 um, 6 fingers, sg13_lv_pmos 72/1 um, 12 fingers | S2 |
| xs3, xs4 | kirnoise_tgate_top | sg13_lv_nmos 14/1.5 um, 2 fingers, sg13_lv_pmos 28/1 um, 4 fingers | S3 and S4 |
| xota | kirnoise_ota | doc/ota_sg13g2.md | OTA, inp on vcm |

Each transmission gate has its own inverter of 1/0.13 and 2/0.13 um for the complementary gate.

## Switches

### Length from the threshold sweep

S2, S3 and S4 always sit at vcm, where a gate of minimum length on SG13G2 has both devices nearly off at the slow cold corner (design review R5). The threshold bench measures each device alone with its source at vcm and its gate at the far rail. Its thresholds fall with length on both devices.

| L (um) | Vtn | abs(Vtp) | sum | NMOS conductance per um | PMOS conductance per um |
|---|---|---|---|---|---|
| 0.13 | 0.534 V | 0.607 V | 1.141 V | 14.3 uS | 2.98 uS |
| 0.5 | 0.394 V | 0.519 V | 0.913 V | 106.0 uS | 7.06 uS |
| 1 | 0.358 V | 0.508 V | 0.866 V | 79.5 uS | 4.64 uS |
| 1.5 | 0.343 V | 0.504 V | 0.846 V | 61.1 uS | 3.37 uS |
| 2 | 0.333 V | 0.502 V | 0.835 V | 49.5 uS | 2.63 uS |

The figures are at ss, -40 C, 1.08 V with R and C at wcs. We take the NMOS at 1.5 um and the PMOS at 1 um, whose sum with body effect is 0.850 V (switch_vth_sum_v), under the 0.9 V of the plan. 0.5 um would leave 0.913 V. The PMOS conducts little at vcm at any length, so the gates are NMOS-heavy in conductance and wide in PMOS only to balance the charge they inject.

### Resistance

The switch bench measures S2, S3 and S4 at vcm with static clocks, and S1 in a transient with its clock running, because a bootstrapped gate holds its drive only while it is clocked. S1 is read at 21 levels of vin from vcm - 0.25 V to vcm + 0.25 V.

| Point | S1 least | S1 worst | Delta R | S3 | S2 | S4 | phase 1 pair | phase 2 pair | step per period |
|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.08 V, R and C wcs | 37.1 | 45.8 | 8.6 | 1058 | 428 | 1107 | 1103 | 1535 | 1.52 mV |
| ss_hot | 45.8 | 53.3 | 7.6 | 1340 | 529 | 1355 | 1394 | 1883 | 3.41 mV |
| tt | 30.3 | 34.7 | 4.4 | 655 | 258 | 661 | 689 | 919 | 1.83 mV |
| ff_cold | 24.0 | 27.0 | 3.0 | 333 | 131 | 334 | 360 | 465 | -0.30 mV |

The resistances are in ohm. The budget of the plan is 1.6 kohm for each pair at ss, -40 C, 1.08 V, which both pairs meet there. At ss_hot, which is hotter than the budget's corner, the phase-2 pair reads 1883 ohm. It still settles in p2, whose time constant (R2 + R4) times the series Cs and OTA input is below 4 ns against a 44 ns phase, and thd at ss_hot below holds.

### Input switch S1

A transmission gate of lv devices ranged from 440 to 930 ohm at ss, -40 C, 1.08 V in the plan's probe, and its changing lag put THD at -45.4 dB there (design review R35). A gate ten times as wide would need a PMOS gate of about 2.3 pF driven from vdd at 10 MHz, some 25 uA by C V f, and the supply row and the hot corner could not afford it. S1 is therefore bootstrapped from kit devices.

XM1, an lv NMOS of 24/0.13 um, is the switch. While clk (p1d) is low, XM3 holds the capacitor's bottom plate at vss and XM4 charges its top plate to vdd, and XM9 holds the gate of XM1 at the bottom plate. When clk rises, XM7 pulls the node drive to the bottom plate, XM5 connects the top plate to the gate, and only then does clk_bar fall, so that XM2 and XM10 lift the bottom plate to a. The gate then sits at a + vdd less the charge it shares with its own capacitance. The turn-off goes in the opposite order. clk_bar pulls the bottom plate to vss while the gate follows the top plate down through XM5, and only when the delayed node late falls do XM6 and XM16 raise drive, turn XM5 off and let XM9 discharge the gate into the bottom plate. XM11 is weak and long so that clk_bar falls after the gate is charged, and the gate capacitance of XM15 delays late, so that drive rises only after the bottom plate has reached vss. The order keeps the bottom plate from undershooting vss and keeps the discharge path from seeing a + vdd.

S1's resistance moves by 8.6 ohm over the input range at ss, -40 C, 1.08 V, against about 500 ohm for the plan's transmission gate.

### Voltage stress in the booster

The plan allows the switch's gate to bulk alone to exceed vdd. booster_stress.py, the switch bench's post script, reads every device of kirnoise_bootstrap over two transients with vin at the ends of its range.

| Point | vdd | gate to bulk of the devices on the gate node | largest of every other terminal pair |
|---|---|---|---|
| tt | 1.20 V | 1.949 V | 1.212 V |
| ss_hot | 1.08 V | 1.837 V | 1.094 V |
| ff_cold | 1.32 V | 2.043 V | 1.331 V |
| ss, -40 C, 1.08 V, R and C wcs | 1.08 V | 1.876 V | 1.096 V |

- The gate of XM1 reaches a + vdd, 2.043 V at ff_cold with vin at the top of its range. XM1, XM8 and the drain of XM9 see it against their bulk at vss. Their channels sit at a, so the oxide itself sees about vdd. This is the exception the plan states.
- Every other pair stays within vdd plus 11 to 16 mV. The excess is the overshoot of a node driven past a rail for a fraction of a nanosecond at a clock edge, with the bench's ideal clocks of 0.5 ns edges, such as clk_bar dipping below vss when clk falls. Several pairs, XM4's drain to gate among them, sit at exactly vdd while the switch is open, so any feed-through at an edge takes them just over. The first booster of this issue (commit 2d2dc47, the same switch bench at that point), without the ordered turn-off, reached 1.49 V between XM9's drain and source at ss, -40 C, 1.08 V, and its bottom plate dipped to -0.3 V.
- The supply figures below include the booster's current.

## Results on the schematic

`signoff run signoff/integrator_sg13g2.toml` holds every row to the schematic netlists until the layouts exist, and ends open on the rows' pending entries. The table gives the kept plain_run figures at the locked corners and at ss, -40 C, 1.08 V with R and C at wcs, and the same figures come out of signoff run at the three locked corners.

| Row | Limit | Design target | tt | ss_hot | ff_cold | ss, -40 C, 1.08 V, R and C wcs |
|---|---|---|---|---|---|---|
| supply current | at most 300 uA | 280 uA at ss_hot | 257.5 uA | 260.7 uA | 257.2 uA | 240.9 uA |
| THD at 3 fs/64 |  |  | -86.1 dB | -74.3 dB | -85.8 dB | -82.5 dB |
| THD at 11 fs/64 |  |  | -75.1 dB | -66.1 dB | -82.4 dB | -62.2 dB |
| THD | at most -60 dB | -64 dB at ss_hot, -60 dB at ss, -40 C, 1.08 V | -75.1 dB | -66.1 dB | -82.4 dB | -62.2 dB |
| DR | at least 64 dB | 65.5 dB at ss_hot | 67.46 dB | 66.33 dB | 68.24 dB | 69.35 dB |
| phase 1 noise |  |  | 47.4 uV | 53.5 uV | 43.2 uV | 37.5 uV |
| phase 2 noise |  |  | 58.0 uV | 66.4 uV | 53.1 uV | 47.1 uV |
| settling (stretch) | at most 50 ns |  | 72.7 ns | 273.0 ns | 124.8 ns | 78.5 ns |
| least XM5 margin in thd |  |  | 103 mV | 75 mV | 136 mV | 69 mV |
| least XM7 margin in thd |  |  | -17 mV | 6 mV | -34 mV | 0 mV |
| least XM9 margin in thd |  |  | -26 mV | -66 mV | 1 mV | 25 mV |
| output centre in supply |  |  | 14.1 mV | 20.3 mV | -5.7 mV | 10.7 mV |
| booster stress, gate to bulk |  |  | 1.949 V | 1.837 V | 2.043 V | 1.876 V |
| booster stress, other pairs |  |  | 1.212 V | 1.094 V | 1.331 V | 1.096 V |

The THD row is measured with 0.25 V peak at vout at 3 fs/64 and 11 fs/64, from ideal vin and vcm sources with vout unloaded, as on SKY130. A full-scale input above 11 fs/64 is outside the row, and we have not run one on SG13G2.

### THD

11 fs/64 is the worse frequency at every point, and the second harmonic leads it: -66.3 dBc at ss_hot and -62.5 dBc at ss, -40 C, 1.08 V, with the third next at -84.6 and -74.1 dBc (checks/thd.py's listing). The largest bin outside the harmonics lies at -102.2 dBc or below, far from the simulator's floor (R41). The first stage slews at 139 uA over 4.41 pF, 31.6 V/us, at ss_hot. At ss, -40 C, 1.08 V the sixth harmonic, which aliases onto bin 2, is at -89.5 dBc. The thd bench prints the least Vds - Vdsat over the record of the tail and both sink devices (R26). The tail keeps at least 69 mV at every point. XM7 and XM9 leave saturation for parts of the record at the output's extremes, by up to 66 mV at ss_hot, and the THD row holds with them.

### Dynamic range

At ss_hot the largest shares of the noise power are S3 in phase 1 (26.8% for its two devices), S1 (12.3%), the loads XM4 and XM3 in phase 2 (10.9% and 9.3%, about half of it flicker) and S4 (18.1% for its two devices). The pair gives 8.1%. The loads of 40/0.5 um carry more flicker than the plan's budget held for the pair (R39), and DR at ss_hot keeps 2.3 dB over the 64 dB row. The split is noise_split.py's listing of the dr run at ss_hot.

The dr bench gives the floating virtual ground its DC path through 1 Mohm. At 125 C the open switches leak up to 6 nA into vg, and through the 10 Mohm of the SKY130 bench that put vout 58 mV off vcm in phase 2, so that the bench printed nothing at four of the grid's hot points. At tt the two resistances give 67.4622 and 67.4654 dB.

At tt phase 1 reads 47.32 uV against kT/Cs = 45.52 uV by hand for the nominal 2.00 pF at 300.15 K, a variance ratio of 1.08. On SKY130 the same comparison gave 0.79, which its note puts on the switch models' channel noise in deep triode (doc/integrator.md). A run that measures a lone SG13G2 switch's noise density is not kept, so the 8% here is not traced. A factor of 2 in the integration would show as 0.5 or 2.

### Settling

The settle bench steps the output by 0.25 V, the SKY130 step of 0.4 V scaled to the 0.5 Vpp full scale, and holds p2 for 400 ns. At tt the output settles in 72.7 ns, which misses the 50 ns stretch row. At ss_hot and ff_cold the figure is set by leakage into the floating virtual ground, not by the loop. With the hold raised to 6 us (`--param hold=6u`) the steps read 0.2386 V and -0.2609 V at ss_hot, so vout ramps by about 1.9 mV/us through the held phase, which takes about 3.7 nA into Cf. settle_ns then reads 5878 ns at ss_hot and 3825 ns at tt, because the output never stays in a band that drifts out of it. In the clocked integrator the same current is a charge of about 0.2 mV on Cf per period, which the centring figures of supply and thd include.

## Crossing grid

`make grid-sg13g2` runs the grid on the schematic netlists outside CI, ota_ac and ota_op at all 405 points (doc/ota_sg13g2.md), and supply, thd and dr at the 27 points of tt, ss and ff by -40, 27 and 125 C by 1.08, 1.2 and 1.32 V with R and C at typ, at ss, -40 C, 1.08 V with R and C at wcs, and at the five points of least phase margin of ota_ac. The tables below are build/grid_sg13g2/tables.md of that run.

| Row | Worst over 33 points | Point | Limit | Design target | Points past the target |
|---|---|---|---|---|---|
| supply current | 286.9 uA | ff, 125 C, 1.32 V | at most 300 uA | 280 uA at ss_hot | ff at 125 C at all three supplies, 283.2 to 286.9 uA |
| THD at 3 fs/64 | -71.0 dB | ff, 125 C, 1.08 V | at most -60 dB | | |
| THD at 11 fs/64 | -62.2 dB | ss, -40 C, 1.08 V, R and C wcs | at most -60 dB | -64 dB at ss_hot, -60 dB at ss, -40 C, 1.08 V | none, though tt at 125 C reads -63.9 and -64.0 dB at 1.08 and 1.2 V |
| DR | 65.82 dB | ff, 125 C, 1.08 V | at least 64 dB | 65.5 dB at ss_hot | none |

Every binding row holds at every point, and the OTA's part of the grid holds as well (doc/ota_sg13g2.md). The figures at some points of each kind:

| Point | supply current | THD at 11 fs/64 | DR |
|---|---|---|---|
| tt, 27 C, 1.2 V | 257.5 uA | -75.1 dB | 67.46 dB |
| ss, -40 C, 1.08 V | 229.6 uA | -65.7 dB | 68.99 dB |
| ss, -40 C, 1.08 V, R and C wcs | 240.9 uA | -62.2 dB | 69.35 dB |
| ss, 125 C, 1.08 V | 261.4 uA | -65.3 dB | 65.98 dB |
| ff, 125 C, 1.32 V | 286.9 uA | -65.0 dB | 65.94 dB |
| ff, -40 C, 1.08 V, R and C bcs, least phase margin | 253.4 uA | -84.7 dB | 68.26 dB |

- THD is worst at the slow cold point with C at wcs, where the larger Cs and Cc slow both S1's lag and the first stage, and it is -65.7 dB there with R and C at typ.
- The supply current rises with temperature and supply, as on SKY130, and ff at 125 C passes the 280 uA target, which was set for ss_hot, by up to 6.9 uA.
- DR is least hot, at 65.8 to 66.0 dB.

supply, thd and dr took 15 minutes on eight cores. The ota_ac and ota_op results came from an earlier run of the same OTA netlist and decks, which make found up to date, and took about one minute. Each bench's figures stay in build/grid_sg13g2/BENCH/results.csv and its logs in build/grid_sg13g2/BENCH/POINT.

## Runs

```
L=signoff/integrator_sg13g2.limits.toml; N=build/integrator/sg13g2/kirnoise_integrator.spice
python3 benches/plain_run.py benches/sg13g2/thd.spice --limits $L --corner ss_hot --netlist $N \
  --out build/runs/thd/ss_hot --post "python3 checks/thd.py --limits $L"
python3 benches/plain_run.py benches/sg13g2/supply.spice --limits $L --corner ss_hot --netlist $N --out build/runs/supply/ss_hot
python3 benches/plain_run.py benches/sg13g2/switch.spice --limits $L --corner ss_hot --netlist $N \
  --out build/runs/switch/ss_hot --post "python3 benches/booster_stress.py"
python3 benches/plain_run.py benches/sg13g2/dr.spice --limits $L --corner ss_hot --netlist $N \
  --out build/runs/dr/ss_hot --post "python3 benches/noise_split.py"
python3 benches/plain_run.py benches/sg13g2/settle.spice --limits $L --corner ss_hot --netlist $N --out build/runs/settle/ss_hot
python3 benches/plain_run.py benches/sg13g2/threshold.spice --limits $L --corner ss_m40_1v08_rwcs_cwcs --netlist $N \
  --out build/runs/threshold/ss_m40_1v08_rwcs_cwcs
make grid-sg13g2
```

The other points take tt, ff_cold or ss_m40_1v08_rwcs_cwcs for ss_hot.

## What is open

- The layout, its extraction and the Cs/4 fault on SG13G2 (signoff/pending).
- The settling stretch row, 72.7 ns at tt.
- The booster's terminal pairs other than the boosted gate exceed vdd by up to 16 mV at clock edges, as stated above.
- The phase-2 switch pair reads 1883 ohm at ss_hot, above the 1.6 kohm budget that the plan sets at ss, -40 C, 1.08 V, where it reads 1535 ohm.
