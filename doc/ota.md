# kirnoise_ota on SKY130

kirnoise_ota is a two-stage Miller OTA for the switched-capacitor integrator. An NMOS pair (XM1, XM2) with a PMOS mirror load (XM3, XM4) drives a PMOS common-source second stage (XM6) with an NMOS current sink (XM7). The tail (XM5) and the sink mirror the 10 uA reference that the bias diode XM8 takes from the ibias pin. Miller compensation is a 3 pF MIM capacitor XC1 in series with a high_po nulling resistor XR1, which places a left-half-plane zero. The schematic is designs/ota/sky130/kirnoise_ota.sch, and it is the only place where a size is kept. The layout reads the sizes from its netlist by instance name.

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

All transistors are sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. W is the total width of the instance. Each instance is an integer number of equal layout units, and layout.tcl sets the unit counts of the table.

| Instance | Device | W (um) | L (um) | nf | Units | Unit W (um) | Finger W (um) | Role |
|---|---|---|---|---|---|---|---|---|
| XM1, XM2 | nfet_01v8 | 80 | 2 | 8 | 2 each | 40 | 10 | input pair |
| XM3, XM4 | pfet_01v8 | 40 | 1 | 8 | 2 each | 20 | 5 | mirror load |
| XM6 | pfet_01v8 | 140 | 1 | 28 | 7 | 20 | 5 | second stage |
| XM8 | nfet_01v8 | 10 | 1 | 2 | 1 | 10 | 5 | bias diode |
| XM5 | nfet_01v8 | 80 | 1 | 16 | 8 | 10 | 5 | tail |
| XM7 | nfet_01v8 | 140 | 1 | 28 | 14 | 10 | 5 | second-stage sink |
| XC1 | cap_mim_m3_1 | 19.2 | 19.2 | | MF 4 | | | Cc, 3.0 pF at tt |
| XR1 | res_high_po_1p41 | 1.41 | 4.5 | | 1 | | | Rz, 1.31 kohm at tt |

XC1 has its top plate (capm, c0) on z and its bottom plate (met3, c1) on out. XR1 runs from o1 to z with its body on vss.

## Bias and currents

The NMOS row mirrors 10 uA per unit, so the tail is 8 units and the sink 14. The PMOS load and XM6 share one unit, and XM6 has 7 units against the 2 of XM4, so its current density matches the loads when the sink carries 14/8 of the tail. XM5 sits at about 0.2 V of drain voltage while XM8 sits at its gate voltage, so the tail carries 74 to 77 uA instead of 80 uA. The supply current, the ibias leg included, is 226 to 231 uA over the corners below. Both come from ota_op (see Runs below).

## Hand budget

The table applies the formulas below to gm, ID and gds of every device and to Cc, all from ota_op at each corner. Rz at each corner's temperature came from a scratch deck that held the kit resistor alone with 0.1 V across it. That deck is not kept in the repository, and ota_op does not print Rz, because ngspice reports the resistor's instance value without its temperature coefficients.

| Quantity | tt | ss_hot | ff_cold |
|---|---|---|---|
| pair current per side | 37.7 uA | 38.4 uA | 36.8 uA |
| pair gm/ID | 18.1 | 14.5 | 21.4 |
| gm1 | 681 uS | 559 uS | 787 uS |
| gm3/gm1 | 0.60 | 0.61 | 0.61 |
| gm6 | 1.51 mS | 1.25 mS | 1.78 mS |
| Cc | 3.00 pF | 3.37 pF | 2.64 pF |
| UGBW = gm1/(2 pi Cc) | 36.2 MHz | 26.4 MHz | 47.5 MHz |
| first-stage gain gm2/(gds2 + gds4) | 42.2 dB | 39.3 dB | 43.3 dB |
| second-stage gain gm6/(gds6 + gds7) | 38.6 dB | 37.5 dB | 39.1 dB |
| Rz | 1314 ohm | 1558 ohm | 1107 ohm |
| 1/gm6 | 664 ohm | 800 ohm | 561 ohm |
| zero 1/(2 pi Cc (Rz - 1/gm6)) | 82 MHz | 62 MHz | 110 MHz |

At tt the first-stage node o1 carries C1 = 0.73 pF, mostly the gate of XM6, and the output carries C2 = 1.07 pF with the 1 pF load. These device capacitances at the tt operating point came from a scratch deck that is not kept in the repository. They give these poles:

- the second pole gm6 Cc/(C1 C2 + Cc (C1 + C2)) at 116 MHz, 3.2 times the UGBW
- the pole of Rz with C1 at 165 MHz
- the mirror pole gm3/(Cgg3 + Cgg4 + drain junctions) at 151 MHz, with its zero an octave above

## Choices against the plan

- **Load gm/ID.** The loads run at gm/ID 10.8 at tt, not 7.5. At ss, -40 C and 1.62 V the pfet threshold is 1.14 V (xm3_vth_v of ota_op at ss_cold). A sizing trial with 20 um loads (gm/ID 8 at tt) left the pair only 49 mV over Vdsat there, and the gain fell to 63 dB. That trial's deck is not kept in the repository. With the 40 um loads the least margin at that crossing is 101 mV (XM5) and the pair keeps 104 mV. gm3/gm1 stays near 0.6, below the 1 that the noise budget allows for.
- **Rz.** The rule 1/gm6 + 1/(2 pi Cc 150 MHz) gives 1.02 kohm with our gm6 of 1.51 mS. In sizing trials that value (L = 3.2 um) gave 66.7 deg of phase margin at ff_cold into 1 pF and 54.0 deg into 2.5 pF. We took 1.31 kohm, which puts the zero near 80 MHz at tt. The ff_cold margin into 1 pF is then 74.9 deg, about 8 deg higher, and the tt UGBW is 37.1 MHz (ota_ac, table below). Sizing runs of the final sizes gave 60.8 deg into 2.5 pF at ff_cold and gain margins of 10.3 dB at ff_cold and 7.4 dB at ss, -40 C with the high resistor and capacitor corner. In a unity-gain follower into 1 pF a 10 mV step overshot by 0.5% or less at every corner. The decks of these trials and runs are not kept in the repository, and no bench here measures gain margin, a 2.5 pF load or the step yet.
- **Mirror pole.** The plan asks for the mirror pole above 300 MHz. With the wider loads the hand estimate above puts it at 151 MHz. ota_ac includes its pole-zero pair, and the phase margin holds.
- **Pair area.** The pair is 80/2 um, 160 um2 per device. It stays at the 10 um finger limit with 2 units of 4 fingers. In a sizing trial, whose deck is not kept in the repository, a 3 um pair cost 2.5 MHz of UGBW at ss_hot, so we kept L = 2 um.

## Runs

Every figure above without a note of its own comes from these runs, on the schematic netlist without layout parasitics. They start from the repository root after `make netlists`. doc/benches.md describes each bench.

| Command | What it gives |
|---|---|
| `signoff sim signoff/integrator_sky130.toml ota_ac --schematic --corner CORNER` | gain, UGBW, PM and supply current at tt, ss_hot and ff_cold, open loop into 1 pF |
| `python3 benches/sky130/plain_run.py benches/sky130/ota_ac.spice --corner ss_cold --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_ac/ss_cold` | the same at ss, -40 C, 1.62 V with the nominal resistor and capacitor |
| `python3 benches/sky130/plain_run.py benches/sky130/ota_op.spice --corner CORNER --netlist build/ota/sky130/kirnoise_ota.spice --out build/benches/sky130/ota_op/CORNER` | id, gm, gds, gm/ID, Vds - Vdsat and vth of every device, Cc and the node voltages, at any of the four corners |
| `python3 benches/sky130/device_noise.py --netlist build/ota/sky130/kirnoise_ota.spice --op-deck benches/sky130/ota_op.spice --corner CORNER --out build/benches/sky130/device_noise/CORNER` | gamma of each transistor at its operating point |

Every device keeps at least 101 mV of Vds - Vdsat at all four corners, with the tail XM5 always the least (ota_op).

| Corner | gain | UGBW | PM | supply current | least Vds - Vdsat |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 80.8 dB | 37.1 MHz | 79.9 deg | 228.8 uA | 131 mV, XM5 |
| ss_hot, 125 C, 1.62 V | 76.8 dB | 26.9 MHz | 83.5 deg | 231.1 uA | 137 mV, XM5 |
| ff_cold, -40 C, 1.98 V | 82.2 dB | 48.1 MHz | 74.9 deg | 226.1 uA | 130 mV, XM5 |
| ss, -40 C, 1.62 V | 74.6 dB | 44.7 MHz | 81.0 deg | 228.2 uA | 101 mV, XM5 |

## Layout

designs/ota/sky130/layout.tcl draws the OTA from the kirnoise primitives and reads every size from build/ota/sky130/kirnoise_ota.spice by instance name. It fixes only how many units each device is split into.

- The pair XM1, XM2 is one ABBA row with a dummy at each end, in its own ptap ring.
- The NMOS mirror XM8, XM5, XM7 is one interdigitated row of 23 units with dummies, in a ptap ring across the bottom of the cell.
- The loads XM3, XM4 and the second stage XM6 are two PMOS rows with dummies over one nwell, inside an ntap ring. Rz sits above them.
- Cc is a 2 by 2 array of MIM units on the right, with its bottom plates on out.
- Straps run on metal 3 and metal 4, and the six ports carry labels on metal in the top cell.

The cell is 94.3 by 49.7 um, 4684 um2. The extraction in the run below gives 530 fF of wiring capacitance in all. z carries about 147 fF, of which 139 fF lies between z and out across Cc, because metal 4 over the MIM's top plate couples to the metal 3 bottom plate. That adds about 4.6% to Cc. o1 carries 70 fF and d1 44 fF, and o1 is the larger because it also feeds XM6 and Rz.

The pair's tracks run vss, tail, d1, o1, tail from top to bottom, so that each drain has one tail track and the other drain beside it, and the tail leaves at both boundaries between XM1 and XM2 units. The extracted coupling is then balanced between the two sides.

| Coupling | inp to d1 | inn to o1 | inp to o1 | inn to d1 | d1 to tail | o1 to tail |
|---|---|---|---|---|---|---|
| extracted | 0.49 fF | 0.37 fF | 6.23 fF | 6.31 fF | 8.01 fF | 8.04 fF |

## Measured figures

`signoff run signoff/integrator_sky130.toml` on the extracted layout, with wire resistance and capacitance (parasitics = "rc"). The least Vds - Vdsat comes from margins.py, the post script of ota_ac, and the supply current counts the ibias leg.

| Corner | gain | UGBW | PM | supply current | least Vds - Vdsat |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 80.7 dB | 35.4 MHz | 78.3 deg | 230.2 uA | 127 mV |
| ss_hot, 125 C, 1.62 V | 76.7 dB | 25.6 MHz | 81.8 deg | 230.9 uA | 132 mV |
| ff_cold, -40 C, 1.98 V | 82.0 dB | 46.0 MHz | 73.6 deg | 229.6 uA | 125 mV |

| Row | Limit | Worst after extraction | Where |
|---|---|---|---|
| ota_dc_gain | at least 60 dB | 76.7 dB | ss_hot |
| ota_ugbw | at least 20 MHz | 25.6 MHz | ss_hot |
| ota_phase_margin | at least 60 deg | 73.6 deg | ff_cold |
| offset_sigma (stretch) | at most 2 mV | 0.95 mV over 40 samples | tt |

The extracted layout loses about 1.3 MHz of UGBW at ss_hot against the schematic, most of it from the extra capacitance on z. The tt UGBW of 35.4 MHz is just under the plan's 36 MHz target, which is a design target and not a row.
