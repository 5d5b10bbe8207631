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
| vin | input | signal, 0.5 Vpp full scale about vcm |
| vout | output | integrator output |
| p1, p1d, p2, p2d | input | non-overlapping clock phases, full swing, 10 MHz |

The subcircuit line is `.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d`, as on SKY130, and the inner nets cs_top, cs_bot and vg keep their names for the benches.

## Devices

| Instance | Device | Size | Role |
|---|---|---|---|
| XC1 | cap_cmim | 8 units of 12.91 by 12.91 um | Cs, 2.02 pF at nominal, top plate on cs_top |
| XC2 | cap_cmim | 8 units of 12.91 by 12.91 um | Cf, top plate on vg, bottom plate on vout |
| xs1 | kirnoise_bootstrap | BOOSTER_SIZES | S1 |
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
SWITCH_TABLE

The resistances are in ohm. The budget of the plan is 1.6 kohm for each pair at ss, -40 C, 1.08 V, which both pairs meet there. At ss_hot, which is hotter than the budget's corner, the phase-2 pair reads 1883 ohm. It still settles in p2, whose time constant (R2 + R4) times the series Cs and OTA input is below 4 ns against a 44 ns phase, and thd at ss_hot below holds.

### Input switch S1

A transmission gate of lv devices ranged from 440 to 930 ohm at ss, -40 C, 1.08 V in the plan's probe, and its changing lag put THD at -45.4 dB there (design review R35). A gate ten times as wide would need a PMOS gate of about 2.3 pF driven from vdd at 10 MHz, some 25 uA by C V f, and the supply row and the hot corner could not afford it. S1 is therefore bootstrapped from kit devices. BOOSTER_TEXT

S1's resistance moves by 8.1 ohm over the input range at ss, -40 C, 1.08 V, against about 500 ohm for the plan's transmission gate.

### Voltage stress in the booster

STRESS_TEXT

## Results on the schematic

`signoff run signoff/integrator_sg13g2.toml` holds every row to the schematic netlists until the layouts exist, and ends open on the rows' pending entries. The table gives the kept plain_run figures at the locked corners and at ss, -40 C, 1.08 V with R and C at wcs, and the same figures come out of signoff run at the three locked corners.

RESULTS_TABLE

### THD

11 fs/64 is the worse frequency at every point. The harmonics at 11 fs/64 at ss_hot lead with the second, from the first stage's slewing at 139 uA over 4.41 pF (31.6 V/us), and at ss, -40 C, 1.08 V with the sixth aliased onto bin 2. The thd bench prints the least Vds - Vdsat over the record of the tail and both sink devices (R26). The tail keeps at least 69 mV at every point. XM7 and XM9 leave saturation for parts of the record at the output's extremes, by up to 66 mV at ss_hot, and the THD row holds with them.

### Dynamic range

At ss_hot the largest shares of the noise power are S3 in phase 1 (26.8% for its two devices), S1 (12.3%), the loads XM4 and XM3 in phase 2 (10.9% and 9.3%, about half of it flicker) and S4 (18.1% for its two devices). The pair gives 8.1%. The loads of 40/0.5 um carry more flicker than the plan's budget held for the pair (R39), and DR at ss_hot keeps 2.3 dB over the 64 dB row. The split is noise_split.py's listing of the dr run at ss_hot.

The dr bench gives the floating virtual ground its DC path through 1 Mohm. At 125 C the open switches leak up to 6 nA into vg, and through the 10 Mohm of the SKY130 bench that put vout 58 mV off vcm in phase 2, so that the bench printed nothing at four of the grid's hot points. At tt the two resistances give 67.4622 and 67.4654 dB.

At tt phase 1 reads 47.32 uV against kT/Cs = 45.52 uV by hand for the nominal 2.00 pF at 300.15 K, a variance ratio of 1.08. On SKY130 the same comparison gave 0.79, which its note puts on the switch models' channel noise in deep triode (doc/integrator.md). A run that measures a lone SG13G2 switch's noise density is not kept, so the 8% here is not traced. A factor of 2 in the integration would show as 0.5 or 2.

### Settling

The settle bench steps the output by 0.25 V, the SKY130 step of 0.4 V scaled to the 0.5 Vpp full scale, and holds p2 for 400 ns. At tt the output settles in 72.7 ns, which misses the 50 ns stretch row. At ss_hot and ff_cold the figure is set by leakage into the floating virtual ground, not by the loop. With the hold raised to 6 us (`--param hold=6u`) the steps read 0.2386 V and -0.2609 V at ss_hot, so vout ramps by about 1.9 mV/us through the held phase, which takes about 3.7 nA into Cf. settle_ns then reads 5878 ns at ss_hot and 3825 ns at tt, because the output never stays in a band that drifts out of it. In the clocked integrator the same current is a charge of about 0.2 mV on Cf per period, which the centring figures of supply and thd include.

## Crossing grid

`make grid-sg13g2` runs the grid on the schematic netlists outside CI, ota_ac and ota_op at all 405 points (doc/ota_sg13g2.md), and supply, thd and dr at the 27 points of tt, ss and ff by -40, 27 and 125 C by 1.08, 1.2 and 1.32 V with R and C at typ, at ss, -40 C, 1.08 V with R and C at wcs, and at the five points of least phase margin of ota_ac. The tables below are build/grid_sg13g2/tables.md of that run.

GRID_TABLES_INTEGRATOR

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
OPEN_EXTRA
