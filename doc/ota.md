# kirnoise_ota on SKY130

kirnoise_ota is a two-stage Miller OTA for the switched-capacitor integrator. An NMOS pair (XM1, XM2) with a PMOS mirror load (XM3, XM4) drives a PMOS common-source second stage (XM6) with an NMOS sink (XM7). The sink is driven class AB. Its gate, sink_gate, follows o1 through the level-shift capacitor Cb (XC2) and takes its DC level from the bias diode XM8 through Rb, four high-resistance poly resistors in series (XR2 to XR5). The tail XM5 mirrors the 10 uA reference that XM8 takes from the ibias pin. Miller compensation is a 3 pF MIM capacitor XC1 in series with a high_po nulling resistor XR1, which places a left-half-plane zero. The schematic is designs/ota/sky130/kirnoise_ota.sch, and it is the only place where a size is kept. The layout reads the sizes from its netlist by instance name.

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
| XM9 | nfet_01v8_lvt | 40 | 0.5 | 4 | 1 | part of Rz, in triode, 88 ohm at tt |
| XC1 | cap_mim_m3_1 | 20.8 | 20.8 | | MF 4 | Cc, 3.51 pF at nominal |
| XC2 | cap_mim_m3_1 | 19.2 | 19.2 | | MF 4 | Cb, 3.00 pF at nominal |
| XR1 | res_high_po_1p41 | 1.41 | 1.1 | | 1 | part of Rz, 538 ohm at tt |
| XR2 to XR5 | res_xhigh_po_0p35 | 0.35 | 2 | | 1 each | Rb in series, 58.1 kohm at tt |

XC1 has its top plate (c0) on z and its bottom plate (c1) on out. XC2 has its top plate on sink_gate and its bottom plate on o1. Rz is XR1 from z to rz_mid in series with XM9 from rz_mid to o1, 626 ohm in all at tt. XM9's gate is on vdd, so that its Vgs equals XM6's Vsg and Rz follows the second stage over temperature. The Rb chain runs from ibias to sink_gate, and all resistor bodies and XM9's body are on vss.

## Class-AB sink

At rest no current flows in Rb, so sink_gate sits at XM8's gate voltage and XM7 mirrors the bias leg 11 times. When a p2 edge kicks the virtual ground up, o1 rises, XM6 turns down and Cb lifts XM7's gate by the same step times Cb/(Cb + Cgg7), 0.83 at tt. The output then falls with a sink current well above its quiescent value, which the class-A sink of 130 uA could not give (design review R19). A kick the other way turns XM7 down while XM6 sources the current.

Rb and Cb form a high-pass from o1 to sink_gate. Its pole, 1/(2 pi Rb (Cb + Cgg7)), lies near 760 kHz at tt, far below the 10 MHz clock, so each kick passes while the quiescent current stays set by the bias leg. The low corner stays far above what the signal needs, because o1 moves by millivolts at the signal frequency and by hundreds of millivolts only at the clock edges.

Rb must not be much larger. The integrator starts from a railed output at t = 0, and when the loop takes hold o1 moves by several hundred millivolts and lifts sink_gate with it. The sink then carries extra current until Rb drains the jump. A change of XM7's current moves o1 the other way through the loop, so Cb sees nearly twice the step and the recovery is slower than Rb (Cb + Cgg7). In the trial rb_5p5, with segments of 5.5 um (161 kohm at tt), sink_gate had not come back when the supply bench's window opened at 3 us, and the bench read 339.4 uA at ss_hot against 282.8 uA with the final 58 kohm. THD was -63.4 dB there, so the drift harms the supply figure first. A user's power-up takes a few microseconds for the same reason.

```
python3 benches/sky130/trial.py build/integrator/sky130/kirnoise_integrator.spice --subckt kirnoise_ota \
  --set XR2:L=5.5 --set XR3:L=5.5 --set XR4:L=5.5 --set XR5:L=5.5 --out build/trials/rb_5p5/kirnoise_integrator.spice
python3 benches/sky130/plain_run.py benches/sky130/supply.spice --corner ss_hot \
  --netlist build/trials/rb_5p5/kirnoise_integrator.spice --out build/trials/rb_5p5/supply/ss_hot
```

The kit models the xhigh_po body as a voltage-dependent behavioural source, and ngspice drops the model's tc1 and tc2 on it. Rb therefore follows the resistor corner but hardly the temperature in our runs, 58.14 kohm at tt and 58.11 kohm at ss, -40 C, 1.62 V. From the model card's tc1 of -1.47e-3 and tc2 of 2.7e-6 the real body would be about 11% higher at -40 C and 12% lower at 125 C. The doublet moves with it, between about 600 kHz and 1.2 MHz, which changes none of the arguments here.

### Quiescent sink current

ota_op at each corner, and its 40 mismatch samples (seeds 1 to 40) by plain_run's `--samples 40`.

| Corner | XM7 current | mean over 40 samples | sigma | least, greatest | supply current, mean and sigma |
|---|---|---|---|---|---|
| tt | 112.7 uA | 112.6 uA | 2.48 uA | 108.3, 117.6 uA | 273.0, 5.78 uA |
| ss_hot | 113.3 uA | 113.2 uA | 2.10 uA | 109.6, 117.4 uA | 276.7, 4.92 uA |
| ff_cold | 112.0 uA | 111.9 uA | 2.82 uA | 107.0, 117.6 uA | 268.7, 6.53 uA |

The sigma is 1.9 to 2.5% of the quiescent current. Seed 1 gives the greatest and seed 40 the least value of both currents at all three corners, because one draw, the mismatch of the single XM8 unit against the rest of the NMOS row, moves the tail and the sink together.

## Bias and currents

The NMOS row mirrors 10 uA per unit, so the tail is 16 units and the sink 11. The loads carry 75 uA each on 60 um and XM6 carries 113 uA on 90 um, so XM6 runs at the loads' current density within 0.2%. XM5 sits at about 0.2 V of drain voltage while XM8 sits at its gate voltage, so the tail carries 147 to 154 uA instead of 160 uA. The supply current, the ibias leg included, is 269 to 277 uA over the corners below.

## Hand budget

The table applies the formulas below to gm, ID, gds and gate capacitance of every device and to Cc, Cb, Rz and Rb, all from ota_op at each corner. Cgg7 counts XM7's overlaps, cgg + cgso + cgdo.

| Quantity | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V |
|---|---|---|---|---|
| pair current per side | 75.2 uA | 76.8 uA | 73.4 uA | 73.8 uA |
| pair gm/ID | 17.9 | 14.6 | 21.0 | 20.7 |
| gm1 | 1349 uS | 1117 uS | 1545 uS | 1531 uS |
| gm3/gm1 | 0.60 | 0.62 | 0.62 | 0.61 |
| gm6 | 1219 uS | 1015 uS | 1439 uS | 1416 uS |
| gm7 | 1884 uS | 1575 uS | 2162 uS | 2163 uS |
| Cb/(Cb + Cgg7) | 0.83 | 0.85 | 0.81 | 0.83 |
| second-stage gm above the doublet, gm6 + gm7 Cb/(Cb + Cgg7) | 2782 uS | 2354 uS | 3181 uS | 3201 uS |
| Cc | 3.00 pF | 3.37 pF | 2.64 pF | 3.00 pF |
| gm1/(2 pi Cc) | 71.7 MHz | 52.7 MHz | 93.1 MHz | 81.4 MHz |
| first-stage slew Itail/Cc | 50.2 V/us | 45.5 V/us | 55.6 V/us | 49.3 V/us |
| first-stage gain gm2/(gds2 + gds4) | 41.4 dB | 39.0 dB | 42.4 dB | 36.5 dB |
| second-stage gain gm6/(gds6 + gds7) | 37.9 dB | 36.8 dB | 38.4 dB | 37.7 dB |
| Rz | 877 ohm | 1033 ohm | 742 ohm | 852 ohm |
| zero 1/(2 pi Cc (Rz - 1/gm)) with the gm above the doublet | 103 MHz | 78 MHz | 141 MHz | 99 MHz |
| Rb | 58.1 kohm | 66.7 kohm | 49.4 kohm | 58.1 kohm |
| doublet 1/(2 pi Rb (Cb + Cgg7)) | 758 kHz | 602 kHz | 983 kHz | 754 kHz |

The product of the two stage gains is 79.3, 75.8, 80.9 and 74.2 dB, within 0.2 dB of gain_db of ota_ac at each corner. The UGBW of ota_ac lies 18 to 46% above gm1/(2 pi Cc), because the left-half-plane zero lifts the gain near the crossing, most at the slow cold crossing. The first-stage slew at ss_hot is 45.5 V/us, above the 30 V/us that the plan's large-signal budget asks.

## Choices against the plan

- **Tail and pair.** The tail grew from 8 to 16 units, which gives 45.5 V/us at ss_hot. The pair grew with it from 80/2 um to 120/1.5 um, so that its gm/ID stays at 17.9 at tt and 14.6 at ss_hot and gm3/gm1 at 0.60 (R25). The shorter pair carries less drain and gate-drain capacitance on o1 and d1, which keeps 77.0 deg of phase margin at ff_cold where a 160/2 um pair gives 68.3 deg (the trial pair_long below).
- **Sink current.** The sink came down from 14 to 11 units. The class-AB drive gives the output its falling slew, and the current saved pays for the larger tail within the 285 uA design target for the integrator.
- **Loads and XM6.** The loads and XM6 moved from L = 1 um to 0.75 um. The loads' gate capacitance sets the mirror pole, and the shorter devices keep it away from an UGBW that reaches 110 MHz at ff_cold. The loads stay at gm/ID 10.8 at tt for the slow cold crossing (R15).
- **Rz.** The rule 1/gm6 + 1/(2 pi Cc 150 MHz) gives 1.17 kohm with gm6 alone. Above the doublet the second stage works with gm6 plus the coupled gm7, 2.8 mS at tt, so a zero near 103 MHz needs only 877 ohm. A larger Rz lifts the gain into a plateau near 0 dB, where gm1 (Rz - 1/gm) approaches 1, and the crossing then jumps towards the second stage's poles. That is why the UGBW rises so fast with Rz.
- **Rz, Cb and Rb after extraction.** The layout costs about 3 deg of phase margin at ff_cold (77.0 deg on the schematic, 73.9 deg extracted). We set these three values by extracting the layout after each change, in runs of `signoff run` that are not kept. A longer Rz raised the schematic's margin but gave it back after extraction and lost THD at ss_hot. A fourth Cb unit raised the extracted margin past 73.6 deg, and the Rb segments came down from 2.5 to 2 um so that the larger Cb recovers as fast from start-up as before.
- **Cc** stays at 3 pF. DR keeps 0.57 dB over the 69.2 dB design target at ss_hot (doc/integrator.md), which leaves no room to reduce it.

### Open-loop margins against the present design

The redesign was asked to keep at least the margins of the landed OTA after extraction, 76.7 dB of gain at ss_hot and 73.6 deg of phase margin at ff_cold. The new OTA keeps the phase margin, 73.9 deg extracted, and misses the gain by 1.0 dB, 75.7 dB extracted. The four trials below are the recorded attempts at the gain. Each changes the final schematic's netlist with benches/sky130/trial.py and runs ota_ac on the copy, so each is a kept run.

```
python3 benches/sky130/trial.py build/ota/sky130/kirnoise_ota.spice --subckt kirnoise_ota \
  --set XM6:W=120,L=1,nf=24 --out build/trials/xm6_long/kirnoise_ota.spice
python3 benches/sky130/plain_run.py benches/sky130/ota_ac.spice --corner CORNER \
  --netlist build/trials/xm6_long/kirnoise_ota.spice --out build/trials/xm6_long/ota_ac/CORNER
```

| Trial | --set | gain at ss_hot | PM at ff_cold | PM at tt |
|---|---|---|---|---|
| final | | 75.7 dB | 77.0 deg | 84.4 deg |
| xm6_long | XM6:W=120,L=1,nf=24 | 76.5 dB | 71.5 deg | 79.4 deg |
| loads_long | XM3:W=80,L=1,nf=16 and the same for XM4 | 76.4 dB | 74.2 deg | 81.3 deg |
| pair_long | XM1:W=160,L=2,nf=16 and the same for XM2 | 75.9 dB | 68.3 deg | 76.9 deg |
| mirror_long | XM8:W=15,L=1.5, XM5:W=240,L=1.5 and XM7:W=165,L=1.5 | 76.3 dB | 65.2 deg | 73.0 deg |

These are schematic figures. Extraction leaves the gain as it is and takes about 3 deg of phase margin at ff_cold. Every longer device buys gain with capacitance on o1, d1 or the output, and the phase margin at ff_cold falls 3 to 12 deg for 0.2 to 0.8 dB, which would put each trial under 73.6 deg after extraction. The first stage loses its gain in the pair's gds, 9.8 uS at ss_hot against 2.8 uS for the load, because the pair works at 0.36 V of drain-source voltage in weak inversion. The second stage loses it in XM7, whose length must equal XM8's so that the quiescent current follows the bias leg. The gain row's limit is 60 dB, so 15.7 dB of margin remains. The phase margin is the row that the ff_cold corner and the Cc/5 fault test, so we keep it and leave the gain target unmet.

## Runs

Every figure above without a note of its own comes from these runs, on the schematic netlist without layout parasitics. They start from the repository root after `make netlists`. doc/benches.md describes each bench.

| Command | What it gives |
|---|---|
| `python3 benches/sky130/plain_run.py benches/sky130/ota_ac.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_ac/CORNER` | gain, UGBW, PM and supply current open loop into 1 pF, at any of the four corners. `signoff sim signoff/integrator_sky130.toml ota_ac --schematic --corner CORNER` gives the same at the three locked corners |
| `python3 benches/sky130/plain_run.py benches/sky130/ota_op.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_op/CORNER` | id, gm, gds, gm/ID, Vds - Vdsat, vth and gate and junction capacitances of every device, Cc, Cb, Rz, Rb and the node voltages |
| the same with `--samples 40 --out build/benches/sky130/ota_op/CORNER_samples` | mean, sigma, least and greatest of each figure over 40 mismatch samples |
| `python3 benches/sky130/plain_run.py benches/sky130/ota_load.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_load/CORNER` | margins into the integrator's phase-2 network and into 2.5 pF, and the follower step |
| `python3 benches/sky130/device_noise.py --netlist build/ota/sky130/kirnoise_ota.spice --op-deck benches/sky130/ota_op.spice --corner CORNER --out build/benches/sky130/device_noise/CORNER` | gamma of each transistor at its operating point |

Every device keeps at least 95 mV of Vds - Vdsat at all four corners, with the tail XM5 always the least (ota_op).

| Corner | gain | UGBW | PM | supply current | least Vds - Vdsat |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 79.2 dB | 89.2 MHz | 84.4 deg | 273.1 uA | 126 mV, XM5 |
| ss_hot, 125 C, 1.62 V | 75.7 dB | 64.7 MHz | 90.5 deg | 276.8 uA | 129 mV, XM5 |
| ff_cold, -40 C, 1.98 V | 80.7 dB | 110.3 MHz | 77.0 deg | 268.9 uA | 125 mV, XM5 |
| ss, -40 C, 1.62 V | 74.2 dB | 118.8 MHz | 81.4 deg | 271.0 uA | 95 mV, XM5 |

### Loads other than 1 pF

ota_load gives the margins of the loop that the integrator closes in phase 2, with Cf = 2 pF, Cs = 2 pF through 1 kohm of switches and 0.2 pF on the output, and of a follower into 2.5 pF. It also steps a follower into 1 pF by 10 mV each way.

| Corner | phase-2 PM | phase-2 gain margin | PM into 2.5 pF | gain margin into 2.5 pF | follower overshoot | follower settling to 1% |
|---|---|---|---|---|---|---|
| tt | 97.7 deg | 13.0 dB | 62.5 deg | 10.6 dB | 0.0% | 12.4 ns |
| ss_hot | 97.6 deg | 13.9 dB | 69.6 deg | 11.3 dB | 0.0% | 16.7 ns |
| ff_cold | 96.1 deg | 12.6 dB | 54.9 deg | 10.1 dB | 1.5% | 7.4 ns |
| ss, -40 C, 1.62 V | 100.1 deg | 12.2 dB | 60.4 deg | 9.5 dB | 0.0% | 11.7 ns |

In the integrator's own loop the OTA keeps 96 deg or more and 12 dB of gain margin at every corner. Into 2.5 pF as a follower it falls to 55 deg at ff_cold, which is not a row but tells a user who drives a larger load without feedback gain what to expect. ota_load's Tian probe includes the loading of out by the OTA's own input capacitance, which ota_ac leaves out by its definition.

### Cc cut to a fifth

tests/faults/cc_fifth.patch still fails the phase-margin row on this OTA. doc/benches.md gives the hand run.

## Layout

designs/ota/sky130/layout.tcl draws the OTA from the kirnoise primitives and reads every size from build/ota/sky130/kirnoise_ota.spice by instance name. It fixes only how many units each device is split into.

- Cb sits on the left as a 2 by 2 array of MIM units with its bar below, and the Rb chain (kirnoise::resistorchain, four xhigh_po segments joined on first metal) beside it. The chain runs from XM8's gate to Cb's bar and on to XM7's gate track.
- The transistor column holds, from top to bottom, the PMOS rows in an ntap ring (loads XM3 and XM4, then XM6), the pair XM1 and XM2 as one ABBA row in a ptap ring, and the NMOS rows in a ptap ring. The upper NMOS row is the mirror XM8 and XM5, and the lower one is XM7 with its own gate strap on sink_gate, its centre unit under XM8.
- Cc sits on the right as a 2 by 2 array with its bar on top, and Rz sits just left of that bar, so that z is about 3 um of metal 4.
- The supplies are rails 3 um wide on metal 5 along the top (vdd) and the bottom (vss) edges. Each rail widens into a plate over its rows, every source column of the rows reaches its plate through a via stack, and the outer ring bands are tied to the rails about every 6 um, 88 via stacks in all. Both supplies carry port labels at both ends of their rail (design review R24).
- The six ports carry labels on metal in the top cell.

The cell is 152.81 by 47.71 um, 7290.6 um2, against 4684 um2 for the class-A OTA. Most of the growth is Cb. signoff's extraction gives 744.1 fF of wiring capacitance in all.

The supply current on the extracted netlist differs from the schematic's by 0.07% at tt (273.3 uA against 273.1 uA), where the class-A layout differed by 0.6%. The vss rail of the class-A layout shifted XM8's source against the mirror's by about 1 mV (R24). We did not extract the rail resistance as a figure of its own.

### Coupling across the MIM arrays

The class-A note said that 139 fF between z and out came from metal 4 over the MIM's top plate coupling to the metal 3 bottom plate. layout.tcl now extracts each MIM array on its own after it writes the GDS (kirnoise::coupling, flattened, every capacitor kept), into build/ota/sky130/alone/coupling.txt.

| Array | Plate to plate | top plate to substrate | bottom plate to substrate |
|---|---|---|---|
| Cc, 4 units, z and out | 139.23 fF | 4.81 fF | 29.20 fF |
| Cb, 4 units, sink_gate and o1 | 139.23 fF | 4.81 fF | 29.20 fF |

The array alone gives the same 139 fF that the whole class-A cell gave, so none of it comes from our routing. The Tcl test views-coupling-unit extracts a single unit, and 4 units give 4 times its coupling within 5% (views-coupling-array). The coupling therefore lies inside the kit's unit cell, where the unit's own metal 4 connection lies over its own metal 3 plate. The capm plate at the top-plate potential lies between the two, and Magic's extraction does not count it as a shield. We read this as a double count of capacitance that the cap_mim model already holds, not as 4.6% more Cc, but we have not proven it against a field solver or silicon. On Cb the same coupling sits in parallel with Cb itself.

## Measured figures

`signoff run signoff/integrator_sky130.toml` on the extracted layout, with wire resistance and capacitance (parasitics = "rc"). The least Vds - Vdsat comes from margins.py, the post script of ota_ac, and the supply current counts the ibias leg.

| Corner | gain | UGBW | PM | supply current | least Vds - Vdsat |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 79.2 dB | 89.0 MHz | 81.3 deg | 273.3 uA | 124 mV |
| ss_hot, 125 C, 1.62 V | 75.7 dB | 63.5 MHz | 88.2 deg | 275.3 uA | 128 mV |
| ff_cold, -40 C, 1.98 V | 80.7 dB | 111.0 MHz | 73.9 deg | 271.4 uA | 123 mV |

| Row | Limit | Worst after extraction | Where | class-A OTA |
|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | 75.7 dB | ss_hot | 76.7 dB |
| ota_ugbw | at least 20 MHz | 63.5 MHz | ss_hot | 25.6 MHz |
| ota_phase_margin | at least 60 deg | 73.9 deg | ff_cold | 73.6 deg |
| offset_sigma (stretch) | at most 2 mV | 0.85 mV over 40 samples | tt | 0.95 mV |
