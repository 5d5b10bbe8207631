# kirnoise_ota on SKY130

kirnoise_ota is a two-stage Miller OTA for the switched-capacitor integrator. An NMOS pair (XM1, XM2) with a PMOS mirror load (XM3, XM4) drives a PMOS common-source second stage (XM6) with an NMOS sink (XM7). The sink is driven class AB. Its gate, sink_gate, follows o1 through the level-shift capacitor Cb (XC2) and takes its DC level from the bias diode XM8 through Rb, four high-resistance poly resistors in series (XR2 to XR5). The tail XM5 mirrors the 10 uA reference that XM8 takes from the ibias pin. Miller compensation is Cc (XC1, 3.51 pF) in series with the nulling resistor Rz, which is a high_po resistor XR1 in series with an lvt NMOS XM9 in triode. The schematic is designs/ota/sky130/kirnoise_ota.sch, and it is the only place where a size is kept. The layout reads the sizes from its netlist by instance name.

inp is the non-inverting input. A rise at inp pulls o1 down and drives out up. The common mode is 0.9 V at every supply.

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd | supply | 1.8 V nominal, 1.62 to 1.98 V |
| vss | supply | ground |
| ibias | input | 10 uA reference current sourced into the pin, sunk by the diode XM8 |
| inp | input | non-inverting input, at vcm = 0.9 V |
| inn | input | inverting input, at vcm = 0.9 V |
| out | output | second-stage output |

The netlist's subcircuit line is `.subckt kirnoise_ota vdd vss ibias inp inn out`.

## Sizes

The transistors are sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, except XM9, which is the low-threshold sky130_fd_pr__nfet_01v8_lvt. W is the total width of the instance. Each instance is an integer number of equal layout units, and layout.tcl sets the unit counts of the table.

| Instance | Device | W (um) | L (um) | nf | Units | Role |
|---|---|---|---|---|---|---|
| XM1, XM2 | nfet_01v8 | 120 | 1.5 | 12 | 2 each | input pair |
| XM3, XM4 | pfet_01v8 | 60 | 0.75 | 12 | 2 each | mirror load |
| XM6 | pfet_01v8 | 90 | 0.75 | 18 | 3 | second stage |
| XM8 | nfet_01v8 | 10 | 1 | 2 | 1 | bias diode |
| XM5 | nfet_01v8 | 160 | 1 | 32 | 16 | tail |
| XM7 | nfet_01v8 | 110 | 1 | 22 | 11 | second-stage sink, class AB |
| XM9 | nfet_01v8_lvt | 40 | 0.5 | 4 | 1 | part of Rz, in triode |
| XC1 | cap_mim_m3_1 | 20.8 | 20.8 | | MF 4 | Cc |
| XC2 | cap_mim_m3_1 | 19.2 | 19.2 | | MF 4 | Cb, 3.00 pF at nominal |
| XR1 | res_high_po_1p41 | 1.41 | 0.95 | | 1 | part of Rz |
| XR2 to XR5 | res_xhigh_po_0p35 | 0.35 | 2 | | 1 each | Rb in series |

XC1 has its top plate (c0) on z and its bottom plate (c1) on out. XC2 has its top plate on sink_gate and its bottom plate on o1. Rz is XR1 from z to rz_mid in series with XM9 from rz_mid to o1. XM9's gate is on vdd and its body on vss, like the resistor bodies. The Rb chain runs from ibias to sink_gate.

## Compensation

Above the Rb corner XM7's gate follows o1 through Cb, so the second stage works with gm_II = gm6 + k gm7, where k = Cb/(Cb + Cgg7) and Cgg7 counts XM7's overlaps (design review R36). The zero 1/(2 pi Cc (Rz - 1/gm_II)) lies at least twice above the crossover gm1/(2 pi Cc) when Rz is at most 1/gm_II + 1/(2 gm1). A larger Rz lifts the gain into a shelf near 0 dB, where gm1 (Rz - 1/gm_II) approaches 1, and the crossing then jumps towards the second stage's poles (R31). A smaller one leaves the second pole uncancelled.

Over the crossing grid gm_II moves by a factor of about 1.4 with temperature, while a poly resistor moves by about 15% with its corner and little with temperature. A fixed resistor could not hold both ends in our sizing trials, whose netlists are not kept: the length that kept the gain margin at cold points with R high left the phase margin short at hot points with R low, and the reverse. We therefore put XM9 in series with a shorter XR1. XM9's gate sits at vdd and its channel at o1, which lies one Vsg of XM6 below vdd, so XM9's Vgs equals XM6's Vsg. Its channel resistance rises at high temperature with the mobility, as 1/gm_II does, from 53 ohm at ff_cold to 166 ohm at ss_hot.

Cc grew from 3.00 to 3.51 pF at nominal, which lowers the crossover against the non-dominant poles at every point. It costs slew, so THD at ss_hot falls (doc/integrator.md).

ota_op prints the figures of the rule at any point. The table gives them at the locked corners and at two cold points of the grid, on the schematic.

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V, R and C high | fs, -40 C, 1.98 V, R and C high |
|---|---|---|---|---|---|
| gm1 | 1349 uS | 1117 uS | 1545 uS | 1531 uS | 1546 uS |
| gm6 | 1219 uS | 1015 uS | 1439 uS | 1416 uS | 1445 uS |
| gm7 | 1884 uS | 1575 uS | 2162 uS | 2163 uS | 2182 uS |
| k | 0.83 | 0.85 | 0.81 | 0.84 | 0.84 |
| gm_II | 2782 uS | 2354 uS | 3181 uS | 3236 uS | 3281 uS |
| Cc | 3.51 pF | 3.95 pF | 3.10 pF | 3.95 pF | 3.95 pF |
| Rz, of it XM9 | 591 ohm, 88 ohm | 750 ohm, 166 ohm | 485 ohm, 53 ohm | 610 ohm, 54 ohm | 626 ohm, 66 ohm |
| Rz limit 1/gm_II + 1/(2 gm1) | 730 ohm | 872 ohm | 638 ohm | 635 ohm | 628 ohm |
| crossover gm1/(2 pi Cc) | 61.1 MHz | 45.0 MHz | 79.4 MHz | 61.7 MHz | 62.3 MHz |
| zero | 195.8 MHz | 123.7 MHz | 301.9 MHz | 133.9 MHz | 125.5 MHz |

Rz keeps within its limit at all 225 points of the grid, with the least margin at fs, -40 C, 1.98 V with R and C high, the last column. The grid section below gives the whole table.

## Class-AB sink

At rest no current flows in Rb, so sink_gate sits at XM8's gate voltage and XM7 mirrors the bias leg 11 times. When a p2 edge kicks the virtual ground up, o1 rises, XM6 turns down and Cb lifts XM7's gate by the same step times k. The output then falls with a sink current well above its quiescent value, which a class-A sink could not give (design review R19). A kick the other way turns XM7 down while XM6 sources the current.

Rb and Cb form a high-pass from o1 to sink_gate. Its corner, 1/(2 pi Rb (Cb + Cgg7)), lies near 760 kHz at tt, far below the 10 MHz clock, so each kick passes while the quiescent current stays set by the bias leg.

Rb must not be much larger. The integrator starts from a railed output at t = 0, and when the loop takes hold o1 moves by several hundred millivolts and lifts sink_gate with it. The sink then carries extra current until Rb drains the jump. A change of XM7's current moves o1 the other way through the loop, so Cb sees nearly twice the step and the recovery is slower than Rb (Cb + Cgg7). In the trial rb_5p5, with segments of 5.5 um (161 kohm at tt), sink_gate had not come back when the supply bench's window opened at 3 us, and the bench read 342.8 uA at ss_hot on the schematic against 286.2 uA with the final 58 kohm. A user's power-up takes a few microseconds for the same reason.

```
python3 benches/trial.py build/integrator/sky130/kirnoise_integrator.spice --subckt kirnoise_ota \
  --set XR2:L=5.5 --set XR3:L=5.5 --set XR4:L=5.5 --set XR5:L=5.5 --out build/trials/rb_5p5/kirnoise_integrator.spice
python3 benches/plain_run.py benches/sky130/supply.spice --corner ss_hot \
  --netlist build/trials/rb_5p5/kirnoise_integrator.spice --out build/trials/rb_5p5/supply/ss_hot
```

The kit models the xhigh_po body as a voltage-dependent behavioural source, and ngspice drops the model's tc1 and tc2 on it. Rb therefore follows the resistor corner but hardly the temperature in our runs, 58.14 kohm at tt and 58.11 kohm at ss, -40 C, 1.62 V. From the model card's tc1 of -1.47e-3 and tc2 of 2.7e-6 the real body would be about 11% higher at -40 C and 12% lower at 125 C. The doublet moves with it, between about 600 kHz and 1.2 MHz, which changes none of the arguments here.

### Quiescent sink current

ota_op at each corner with 40 mismatch samples (seeds 1 to 40) by plain_run's `--samples 40`.

| Corner | XM7 current, mean over 40 samples | sigma | least, greatest | supply current, mean and sigma |
|---|---|---|---|---|
| tt | 112.6 uA | 2.48 uA | 108.3, 117.6 uA | 273.0, 5.78 uA |
| ss_hot | 113.2 uA | 2.10 uA | 109.6, 117.4 uA | 276.7, 4.91 uA |
| ff_cold | 111.9 uA | 2.82 uA | 107.0, 117.6 uA | 268.7, 6.53 uA |

The sigma is 1.9 to 2.5% of the quiescent current. Seed 1 gives the greatest and seed 40 the least current at all three corners, because one draw, the mismatch of the single XM8 unit against the rest of the NMOS row, moves the tail and the sink together.

## Hand budget

The NMOS row mirrors 10 uA per unit, so the tail is 16 units and the sink 11. XM6 runs at the loads' current density within 0.2%. XM5 sits at about 0.2 V of drain voltage while XM8 sits at its gate voltage, so the tail carries 147 to 154 uA instead of 160 uA. XM9 carries no DC current. The table comes from ota_op at each corner.

| Quantity | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V, R and C high |
|---|---|---|---|---|
| pair current per side | 75.2 uA | 76.8 uA | 73.4 uA | 73.8 uA |
| pair gm/ID | 17.9 | 14.6 | 21.0 | 20.7 |
| gm3/gm1 | 0.60 | 0.62 | 0.62 | 0.61 |
| first-stage slew Itail/Cc | 42.8 V/us | 38.9 V/us | 47.4 V/us | 37.4 V/us |
| first-stage gain gm2/(gds2 + gds4) | 41.4 dB | 39.0 dB | 42.4 dB | 36.5 dB |
| second-stage gain gm6/(gds6 + gds7) | 37.9 dB | 36.8 dB | 38.4 dB | 37.7 dB |
| Rb | 58.1 kohm | 66.7 kohm | 49.4 kohm | 66.8 kohm |
| Rb corner 1/(2 pi Rb (Cb + Cgg7)) | 758 kHz | 602 kHz | 983 kHz | 595 kHz |
| least Vds - Vdsat, XM5 | 126 mV | 129 mV | 125 mV | 95 mV |

The product of the two stage gains lies within 0.2 dB of gain_db of ota_ac at each corner. The first-stage slew at ss_hot keeps above the 30 V/us of the plan's large-signal budget.

## Open-loop results

### Schematic

ota_ac and ota_load on the schematic netlist. ota_load gives the margins of the loop that the integrator closes in phase 2, with Cf = 2 pF, Cs = 2 pF through 1 kohm of switches and 0.2 pF on the output, and of a follower into 2.5 pF. It also steps a follower into 1 pF by 10 mV each way.

| Corner | gain | UGBW | PM | gain margin | phase-2 PM, gain margin | follower into 2.5 pF, PM and gain margin | follower step overshoot, settling to 1% |
|---|---|---|---|---|---|---|---|
| tt | 79.2 dB | 59.9 MHz | 75.0 deg | 12.5 dB | 89.5 deg, 17.9 dB | 57.8 deg, 13.3 dB | 0.0%, 9.2 ns |
| ss_hot | 75.7 dB | 45.0 MHz | 81.9 deg | 12.7 dB | 91.1 deg, 18.3 dB | 65.8 deg, 14.4 dB | 0.0%, 15.3 ns |
| ff_cold | 80.7 dB | 76.1 MHz | 68.3 deg | 11.9 dB | 87.9 deg, 17.3 dB | 50.3 deg, 11.8 dB | 5.1%, 7.7 ns |
| ss, -40 C, 1.62 V, R and C high | 74.2 dB | 64.3 MHz | 83.4 deg | 10.6 dB | 93.8 deg, 16.6 dB | 65.5 deg, 13.1 dB | 0.0%, 12.1 ns |

In the integrator's own loop the OTA keeps 87 deg or more and 16 dB of gain margin. Into 2.5 pF as a follower it falls to 50 deg at ff_cold, which is not a row but tells a user who drives a larger load without feedback gain what to expect.

### After extraction

`signoff run signoff/integrator_sky130.toml` on the layout extracted with wire resistance and capacitance. margins.py, the post script of ota_ac, gives the least Vds - Vdsat, and the supply current counts the ibias leg.

| Corner | gain | UGBW | PM | gain margin | supply current | least Vds - Vdsat |
|---|---|---|---|---|---|---|
| tt | 79.2 dB | 58.3 MHz | 76.5 deg | 11.4 dB | 273.3 uA | 124 mV |
| ss_hot | 75.7 dB | 43.7 MHz | 82.8 deg | 11.8 dB | 275.3 uA | 128 mV |
| ff_cold | 80.7 dB | 74.3 MHz | 70.3 deg | 10.8 dB | 271.4 uA | 123 mV |

Extraction raises the phase margin by 1 to 2 deg and costs about 1 dB of gain margin. The stretch row of offset sigma reads 0.74 mV over 40 samples at tt, against 2 mV.

The Cc/5 fault (tests/faults/cc_fifth.patch, XC1 from W = 20.8 to 4.04 um) gives 1.4 deg at tt, 9.3 deg at ss_hot and no figure at ff_cold, where the phase margin lies below 0 (-5.6 deg in the bench log), so the phase-margin row fails as it must.

### Crossing grid

`make grid` runs ota_ac with margins.py on the extracted OTA at all 225 points of the grid (tt, ss, ff, sf, fs by -40, 27, 125 C by 1.62, 1.8, 1.98 V by the five R and C pairs of the kit's rescap files), and ota_op on the schematic at the same points. doc/benches.md describes grid.py. The design target is 65 deg of phase margin and 8 dB of gain margin at every point.

| Figure | Least over 225 points | Point | Limit or design target |
|---|---|---|---|
| gain | 65.9 dB | sf, -40 C, 1.62 V, R and C nominal | at least 60 dB |
| UGBW | 41.1 MHz | ss, 125 C, 1.62 V, R low, C high | at least 20 MHz |
| phase margin | 65.5 deg | sf, -40 C, 1.62 V, R and C low | at least 60 deg, target 65 deg |
| gain margin | 8.4 dB | sf, -40 C, 1.62 V, R high, C low | target 8 dB |
| least Vds - Vdsat | 51 mV | sf, -40 C, 1.62 V, R and C nominal | |
| Rz limit less Rz, ota_op | 2.6 ohm | fs, -40 C, 1.98 V, R and C high | at least 0 |

Every point meets the three OTA rows and both design targets. The greatest supply current of the OTA is 277.6 uA, at sf, 125 C, 1.98 V. The five points of least phase margin, which the integrator's part of the grid takes up, are sf at -40, 27 and 125 C, ss at 27 C and tt at 27 C, all at 1.62 V with R and C low. The tight corner is sf at -40 C and 1.62 V, where the slow NMOS and the loads' Vsg leave the pair 51 mV of Vds - Vdsat, the gain falls to 65.9 dB, and R low takes the phase margin while R high takes the gain margin. At that point the two targets leave each other about 0.5 deg and 0.4 dB.

### Gain at ss_hot

The gain at ss_hot, 75.7 dB, lies 1.0 dB under the 76.7 dB that the class-AB redesign aimed at and 15.7 dB over the 60 dB row. Four trials of longer devices on the netlist of commit 345db4d, recorded in that commit's version of this note, bought 0.2 to 0.8 dB each and cost 3 to 12 deg of phase margin at ff_cold, so we kept the phase margin.

## Layout

designs/ota/sky130/layout.tcl draws the OTA from the kirnoise primitives and reads every size from build/ota/sky130/kirnoise_ota.spice by instance name. It fixes only how many units each device is split into.

- Cb sits on the left as a 2 by 2 array of MIM units with its bar below, and the Rb chain (kirnoise::resistorchain, four xhigh_po segments joined on first metal) beside it. The chain runs from XM8's gate to Cb's bar and on to XM7's gate track.
- The transistor column holds, from top to bottom, the PMOS rows in an ntap ring (loads XM3 and XM4, then XM6), the pair XM1 and XM2 as one ABBA row in a ptap ring, and the NMOS rows in a ptap ring. The upper NMOS row is the mirror XM8 and XM5, and the lower one is XM7 with its own gate strap on sink_gate, its centre unit under XM8.
- XM9 sits in its own ptap ring between the PMOS ring and Rz. o1 runs on metal 3 from the loads' o1 track to XM9's source, its drain track meets Rz's rz_mid end on metal 2, and its gate reaches the vdd rail through one via stack.
- Cc sits on the right as a 2 by 2 array with its bar on top, and Rz sits just left of that bar, so that z is about 3 um of metal 4.
- The supplies are rails 3 um wide on metal 5 along the top (vdd) and the bottom (vss) edges. Each rail widens into a plate over its rows, every source column of the rows reaches its plate through a via stack, and the outer ring bands are tied to the rails about every 6 um, 90 via stacks in all. Both supplies carry port labels at both ends of their rail (design review R24).
- The vdd rail and plate leave metal 5 empty 1.5 um either side of the line where the integrator's virtual ground rises on metal 4 from the inn pad (R40). The part of the rail west of that slot reaches the PMOS ring through a first-metal strap under the slot.
- The six ports carry labels on metal in the top cell.

The cell is 156.01 by 50.91 um, 7942.5 um2. signoff's extraction gives 782.2 fF of wiring capacitance in all.

### Coupling across the MIM arrays

The class-A note said that 139 fF between z and out came from metal 4 over the MIM's top plate coupling to the metal 3 bottom plate. layout.tcl now extracts each MIM array on its own after it writes the GDS (kirnoise::coupling, flattened, every capacitor kept), into build/ota/sky130/alone/coupling.txt.

| Array | Plate to plate | top plate to substrate | bottom plate to substrate |
|---|---|---|---|
| Cc, 4 units of 20.8 um, z and out | 161.97 fF | 5.18 fF | 33.23 fF |
| Cb, 4 units of 19.2 um, sink_gate and o1 | 139.23 fF | 4.81 fF | 29.20 fF |

The array alone gives the same 139 fF that the whole class-A cell gave, so none of it comes from our routing. The Tcl test views-coupling-unit extracts a single unit, and 4 units give 4 times its coupling within 5% (views-coupling-array). The coupling therefore lies inside the kit's unit cell, where the unit's own metal 4 connection lies over its own metal 3 plate. The capm plate at the top-plate potential lies between the two, and Magic's extraction does not count it as a shield. We read this as a double count of capacitance that the cap_mim model already holds, not as 4.6% more Cc, but we have not proven it against a field solver or silicon. On Cb the same coupling sits in parallel with Cb itself.

## Runs

The figures without a note of their own come from these runs on the schematic netlist, from the repository root after `make netlists`. doc/benches.md describes each bench. CORNER is a locked corner or a grid point such as ss_m40_1v62_rhigh_chigh.

| Command | What it gives |
|---|---|
| `python3 benches/plain_run.py build/benches/sky130/ota_ac.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_ac/CORNER` | gain, UGBW, PM, gain margin and supply current open loop into 1 pF |
| `python3 benches/plain_run.py build/benches/sky130/ota_op.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_op/CORNER` | the operating point of every device, Cc, Cb, Rz, Rb, the node voltages and the compensation figures |
| the same with `--samples 40 --out build/benches/sky130/ota_op/CORNER_samples` | mean, sigma, least and greatest of each figure over 40 mismatch samples |
| `python3 benches/plain_run.py build/benches/sky130/ota_load.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_load/CORNER` | margins into the integrator's phase-2 network and into 2.5 pF, and the follower step |
| `make grid` | the crossing grid, with its tables in build/grid/tables.md |
| `python3 benches/device_noise.py --netlist build/ota/sky130/kirnoise_ota.spice --op-deck benches/sky130/ota_op.spice --corner CORNER --out build/benches/sky130/device_noise/CORNER` | gamma of each transistor at its operating point |

## What is open

- The gain at ss_hot stays 1.0 dB under the redesign's target, as above.
