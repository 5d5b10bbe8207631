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

All transistors are sky130_fd_pr__nfet_01v8 or sky130_fd_pr__pfet_01v8. W is the total width of the instance. Each instance is an integer number of equal layout units, as INTERFACE.md lays out, and the unit counts are the ones it starts from.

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

The NMOS row mirrors 10 uA per unit, so the tail is 8 units and the sink 14. The PMOS load and XM6 share one unit, and XM6 has 7 units against the 2 of XM4, so its current density matches the loads when the sink carries 14/8 of the tail. XM5 sits at about 0.2 V of drain voltage while XM8 sits at its gate voltage, so the tail carries 74 to 77 uA instead of 80 uA. The supply current, the ibias leg included, is 226 to 231 uA over the corners below.

## Hand budget

The table takes gm, ID and gds of every device from the operating points of the sizing decks (`ac_final_CORNER.log`). It also uses Rz and Cc from `rc_CORNER.spice` at the corner's temperature and the formulas below. `budget.py` in the run folder prints it.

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

At tt the first-stage node o1 carries C1 = 0.73 pF, mostly the gate of XM6, and the output carries C2 = 1.07 pF with the 1 pF load (device capacitances from `caps_tt.spice`). That gives these poles:

- the second pole gm6 Cc/(C1 C2 + Cc (C1 + C2)) at 116 MHz, 3.2 times the UGBW
- the pole of Rz with C1 at 165 MHz
- the mirror pole gm3/(Cgg3 + Cgg4 + drain junctions) at 151 MHz, with its zero an octave above

## Choices against the plan

- **Load gm/ID.** The loads run at gm/ID 10.8 at tt, not 7.5. At ss, -40 C and 1.62 V the pfet threshold is 1.14 V. With 20 um loads (gm/ID 8 at tt) the pair kept only 49 mV over Vdsat there, and the gain fell to 63 dB (`ac_load20_ss_cold.log`). With the 40 um loads the least margin at that crossing is 101 mV (XM5) and the pair keeps 104 mV. gm3/gm1 stays near 0.6, below the 1 that the noise budget allows for.
- **Rz.** The rule 1/gm6 + 1/(2 pi Cc 150 MHz) gives 1.02 kohm with our gm6 of 1.51 mS. That value (L = 3.2 um) gave 66.7 deg of phase margin at ff_cold into 1 pF and 54.0 deg into 2.5 pF (`ac_gm3.2_ff_cold.log`, `ac_s4_r3.2_2.5p_ff_cold.log`). We took 1.31 kohm, which puts the zero near 80 MHz at tt. It raises the ff_cold margin by about 8 deg, to 74.9 deg into 1 pF and 60.8 deg into 2.5 pF (`ac_final_2.5p_ff_cold.log`), and lifts the tt UGBW over 36 MHz. The price is gain margin, 10.3 dB at ff_cold and 7.4 dB at ss, -40 C. A 10 mV follower step overshoots by 0.5% or less at every corner (`fol_final_*.log`).
- **Mirror pole.** The plan asks for the mirror pole above 300 MHz. With the wider loads it sits at 151 MHz. Its pole-zero pair is included in the runs below, and the phase margin holds.
- **Pair area.** The pair is 80/2 um, 160 um2 per device. It stays at the 10 um finger limit with 2 units of 4 fingers. A 3 um pair cost 2.5 MHz of UGBW at ss_hot in `ac_vD_*`, so we kept L = 2 um.

## Sizing runs

The decks live in the OTA run folder /work/runs/ota, not in the repository. They run the xschem netlist of the schematic with the kit models through `corners.lib`. That file repeats the kit's sky130.lib.spice sections with the resistor and capacitor corners of the locked limits: tt, ss_high (ss fets, res high, cap high) and ff_low (ff fets, res low, cap low). Each deck is a plain ngspice deck run with OMP_NUM_THREADS=1 and `.spiceinit` copied from the kit's combined/spinit.

| Command in /work/runs/ota | What it runs |
|---|---|
| `python3 run_ac.py final.spice final` | open loop into 1 pF, 1 GH feedback inductor and 1 F input capacitor, driven at inp, at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V. Writes `ac_final_CORNER.spice` and `.log` with gain, UGBW, PM and every device's operating point |
| `python3 follower.py final.spice final` | unity-gain follower into 1 pF: systematic offset, closed-loop peaking, 10 mV step |
| `ngspice -b rc_CORNER.spice` | Rz and Cc at each corner's temperature |
| `ngspice -b caps_tt.spice` | device capacitances at the tt operating point |
| `./variant.sh SIZES.py TAG` | the same open-loop run on a size variant, drawn by `gen_sch.py` and netlisted by xschem |

These runs are on the schematic, without layout parasitics. In them every device keeps at least 101 mV of Vds - Vdsat at all four corners, with the tail XM5 always the least.

| Corner | gain | UGBW | PM | supply current | least Vds - Vdsat |
|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 80.8 dB | 37.1 MHz | 79.9 deg | 228.8 uA | 131 mV, XM5 |
| ss_hot, 125 C, 1.62 V | 76.8 dB | 26.9 MHz | 83.5 deg | 231.1 uA | 137 mV, XM5 |
| ff_cold, -40 C, 1.98 V | 82.2 dB | 48.1 MHz | 74.9 deg | 226.1 uA | 130 mV, XM5 |
| ss, -40 C, 1.62 V | 74.6 dB | 44.7 MHz | 90.0 deg | 228.2 uA | 101 mV, XM5 |

## Measured figures

To be filled from the signoff runs of ota_ac and offset on the extracted layout.
