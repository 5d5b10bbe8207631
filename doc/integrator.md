# kirnoise_integrator on SKY130

kirnoise_integrator is a stray-insensitive, delaying, non-inverting switched-capacitor integrator, H(z) = (Cs/Cf) z^-1/(1 - z^-1) with Cs = Cf = 2 pF, around kirnoise_ota. Four transmission gates switch Cs, each with its own inverter for the complementary gate. The schematic is designs/integrator/sky130/kirnoise_integrator.sch, and the transmission gates are designs/integrator/sky130/kirnoise_tgate_input.sch, kirnoise_tgate_bottom.sch and kirnoise_tgate_top.sch. Every size is kept there. designs/integrator/sky130/layout.tcl draws the block from our primitives around the OTA's own layout, and `signoff run signoff/integrator_sky130.toml` holds every row to the extracted netlists.

The user supplies the four clock phases. p1 falls before p1d, so S3 opens first and the charge on Cs is fixed by the top-plate switch (bottom-plate sampling). The two phase pairs never overlap.

| Switch | Instance | Connects | Closed during |
|---|---|---|---|
| S1 | xs1 | vin to cs_bot, the bottom plate of Cs | p1d |
| S2 | xs2 | cs_bot to vcm | p2d |
| S3 | xs3 | cs_top, the top plate of Cs, to vcm | p1 |
| S4 | xs4 | cs_top to vg, the OTA's inverting input | p2 |

## Pins

| Pin | Direction | Meaning |
|---|---|---|
| vdd, vss | supply | 1.8 V nominal, 1.62 to 1.98 V |
| ibias | input | 10 uA reference current sourced into the pin |
| vcm | input | analog ground, 0.9 V, also the OTA's non-inverting input |
| vin | input | signal, 0.8 Vpp full scale about vcm. The THD row holds for inputs up to 11 fs/64 (1.72 MHz). |
| vout | output | integrator output |
| p1, p1d, p2, p2d | input | non-overlapping clock phases, full swing, 10 MHz |

The netlist's subcircuit line is `.subckt kirnoise_integrator vdd vss ibias vcm vin vout p1 p1d p2 p2d`. The inner nets cs_top, cs_bot and vg keep these names for the benches.

## Devices

| Instance | Device | Size | Role |
|---|---|---|---|
| XC1 | cap_mim_m3_1 | 8 units of 11.03 by 11.03 um | Cs, 2.00 pF at nominal, top plate on cs_top |
| XC2 | cap_mim_m3_1 | 8 units of 11.03 by 11.03 um | Cf, 2.00 pF at nominal, top plate on vg, bottom plate on vout |
| xs1 | kirnoise_tgate_input | nfet_01v8_lvt 96/0.5 um, pfet_01v8_lvt 240/0.35 um, 16 fingers each | input switch S1 |
| xs2 | kirnoise_tgate_bottom | nfet_01v8_lvt 24/0.5 um, pfet_01v8_lvt 60/0.35 um, 4 fingers each | bottom-plate switch S2 |
| xs3, xs4 | kirnoise_tgate_top | nfet_01v8_lvt 10/0.5 um, pfet_01v8_lvt 25/0.35 um, 2 fingers each | top-plate switches |
| xota | kirnoise_ota | doc/ota.md | OTA, inp on vcm |

The model gives each MIM unit ca (W + dw)(L + dw) = 2 fF/um2 times 11.18 um squared, 250.0 fF. Each capacitor has its bottom plate on the driven side, as the plan asks, because the bottom plate carries the larger parasitic to substrate. Each gate's inverter is nfet_01v8 2/0.15 um and pfet_01v8 4/0.15 um, except S1's, which drives a gate four times as wide and is three times as wide, 6/0.15 and 12/0.15 um. At 7 um and more the kit's nfet_01v8 of 0.15 um gives a channel noise of nan at ff_cold when it conducts with no drain voltage, which voids the dr run. The trial below puts 7 um back into S1's inverter, and noise_split.py then refuses the run at ff_cold.

```
python3 benches/trial.py build/integrator/sky130/kirnoise_integrator.spice --subckt kirnoise_tgate_input \
  --set XM3:W=7 --out build/trials/inverter_w7/kirnoise_integrator.spice
python3 benches/plain_run.py build/benches/sky130/dr.spice --corner ff_cold --netlist build/trials/inverter_w7/kirnoise_integrator.spice \
  --out build/trials/inverter_w7/dr/ff_cold --post "python3 benches/noise_split.py"
```
 The three gate sizes are three cells with fixed sizes rather than one cell with parameters, because netgen compares a subcircuit instance with the subcircuit's default parameters and not with the instance's, as a netgen run on a parametrised copy showed. That run is not kept.

## Layout

The layout script reads every size from the netlisted schematic by instance name, the gates' devices from their subcircuits and the capacitors' unit and count from XC1 and XC2, and fixes only the arrangement. `make layouts` writes build/integrator/sky130/kirnoise_integrator.gds. The block measures 161.89 by 163.43 um.

```
   vss rail over the outer ring
   vss   |     |    S1    |  |  Cs bars                   |
   down  | clocks    | S2 |  |  Cs and Cf interleaved     |
   the   | and vin   | S3 |  |  in a dummy ring,          |  vss down
   west  | vcm, vdd  | S4 |  |  ptap ring, Cf bars        |  the east edge
   vdd rail over the OTA's top
   Cb   | OTA rows and pair                        Rz | Cc
   vss rail over the outer ring
```

- The OTA comes in as its own GDS, read by Magic with `gds readonly true`, so that its resistors keep the RPM implant. Its pins are found by their labels.
- The switch column holds S1 to S4 from the top down, each a kirnoise::tgate drawn from the sizes of its own gate subcircuit, with its switch NMOS and inverter NMOS in a ptap ring and its PMOS pair in an ntap ring. Each gate's B strap faces the array, and the east edges are in line.
- S1 is four times as wide as S2, so it reaches 17.2 um further west, and its taller rows make it the tallest gate of the column, which sets the block's height. The OTA as built from its present schematic, 156.01 by 50.91 um, adds 3.2 um to both sides of the block.
- One kirnoise::caparray holds Cs and Cf, eight units of each in four rows, column order cf cs cs cf, inside a ring of 20 dummy units whose plates are all on vss. Cs's bars face north towards S1 to S3 and Cf's bars face south towards the OTA. The array has a ptap ring of its own.
- An outer ptap ring on vss surrounds the block. The supplies are straps on metal 5, tied to the rings by 125 via stacks.
- The rows choose themselves from the unit counts, so the Cs-quarter fault (two units of Cs) builds as two rows with Cs in the centre column.

| Net | Metal | Route |
|---|---|---|
| vg | metal 4 | straight up from the OTA's inn track to Cf's top bar (metal 5), 1.0 um east of the OTA's inn label, and a short piece to S4's B strap, east of the column and clear of the clock wires |
| cs_top | metal 4 | from Cs's top bar down a channel east of the column to S3 and S4 |
| cs_bot | metal 3 | from Cs's bottom bar to S1 and S2 |
| vout | metal 4 | from the OTA's output strap to Cf's bottom bar and the east edge |
| vcm | metal 3 | from the west edge to the OTA's inp, S3 and S2 |
| p1, p1d, p2, p2d | metal 2 | from the west edge to the gates' clk ports, west of the column |
| ibias | metal 4 | bottom edge |
| vdd | metal 5 | the OTA's top rail drawn on to the west edge, a strap from it to S4's PMOS ring, and a rise west of S4 that steps east over S4's inverter to a strap over the PMOS rings of S3 to S1 |
| vss | metal 5 | rails along the top and bottom edges, straps down the east edge, down the west edge to the vdd rail and over the NMOS rings of S2 and S3 and of S1, and metal 4 from the west strap to S4's NMOS ring |

cs_top, cs_bot and vg carry labels on metal in the top cell, so that the dr bench can probe them on the extracted netlist under a layout fault (R9).

### Virtual ground and vdd

The OTA's metal-5 vdd rail and plate leave a slot 1.5 um either side of the vg drop (doc/ota.md). No vdd metal of the block lies over vg's route or within 1.5 um beside it, and none crosses S4's switch rows and tracks, which carry vg. The layout script stops with an error if a change puts vdd there.

- S4's PMOS ring takes vdd from the rail just below it. The vdd strap for S3 to S1 rises west of S4 and steps east over S4's inverter, so it never passes over S4's switch tracks.
- S4's NMOS ring takes vss on metal 4 from a strap down the west edge, under the rising vdd.
- vss may lie over vg as a shield. The vss strip over the array ring's bottom band crosses the drop.
- The nearest vdd metal of the block to vg is the strap to S4's PMOS ring and the step over its inverter, 2.1 and 2.2 um west of S4's B strap.

### Parasitics

`signoff run` gives 1471.1 fF of wiring capacitance for the block. `signoff extract signoff/integrator_sky130.toml kirnoise_integrator` writes the extracted netlist build/extracted/kirnoise_integrator.spice (`make grid` runs it), and benches/couplings.py sums the capacitors of each net in it:

```
python3 benches/couplings.py build/extracted/kirnoise_integrator.spice vg cs_top cs_bot
```

| Net | total | to vss | to vdd | largest couplings |
|---|---|---|---|---|
| vg | 177.8 fF | 40.5 fF | 1.48 fF | vout 101.4, OTA tail 9.5, OTA d1 8.4, cs_top 8.0, vcm 6.3, S4 clkb 0.99 |
| cs_top | 157.0 fF | 32.3 fF | 5.59 fF | cs_bot 101.5, vg 8.0, vcm 5.8, S3 clkb 1.03, p2 0.90, S4 clkb 0.89 |
| cs_bot | 220.0 fF | 43.2 fF | 4.43 fF | cs_top 101.5, vin 40.8, vcm 10.6, S1 clkb 7.3, vout 4.7, p1d 4.0 |

- vg couples 1.48 fF to vdd, against 2.3 fF before the slot and the column's new vdd routing (R40). Most of what remains lay inside S4, between its B strap and tracks and its own PMOS ring and well, in an extraction of the layout work that is not kept. Only a change of the tgate primitive would move that part. Its 40.5 fF to vss is the shield and the rings.
- The 101 fF between each capacitor's plates comes from Magic's extraction inside the kit's unit cells, about 12.7 fF for each 11.03 um unit, on top of the model's 250 fF. doc/ota.md reads the same term in the OTA's arrays as a double count of the model's own capacitance. It adds about 5% to Cs and to Cf alike, so the gain Cs/Cf does not move.
- cs_bot's 40.8 fF to vin lies inside S1, whose A and B tracks run the length of its 16-finger rows. It is the coupling across S1 itself, which S1 shorts while it conducts.
- The clock couplings come from inside the gates, and vg couples to the OTA's tail and d1 inside the OTA, at its input pair.

## Switches

### Device choice

The plan names switches of nfet_01v8 and pfet_01v8. At ss, -40 C and 1.62 V those devices cannot pass vcm. With its source at 0.9 V the nfet's threshold grows by body effect, and the pfet's threshold is high in this kit. The threshold bench measures each device alone with its source at vcm and its gate at the far rail, run as `python3 benches/plain_run.py benches/sky130/threshold.spice --corner ss_m40_1v62_rnom_cnom --netlist build/integrator/sky130/kirnoise_integrator.spice --out build/benches/sky130/threshold/ss_m40_1v62_rnom_cnom`.

| Device | L (um) | vth at ss, -40 C, 1.62 V | conductance per um of W |
|---|---|---|---|
| nfet_01v8 | 0.15 | 0.922 V | 0.52 uS |
| pfet_01v8 | 0.15 | 1.100 V | 0.37 uS |
| nfet_01v8 | 2 | 0.814 V | 0.40 uS |
| pfet_01v8 | 2 | 1.312 V | 0.14 nS |
| nfet_01v8_lvt | 0.5 | 0.729 V | 18.4 uS |
| pfet_01v8_lvt | 0.5 | 0.817 V | 15.0 uS |

Vtn + |Vtp| is 2.02 V for the shortest regular pair and 1.46 V for the lvt pair at the integrator's lengths (regular_vth_sum_v and lvt_vth_sum_v), against a supply of 1.62 V. The nfet's threshold falls with length and the pfet's rises, so no length closes the gap for the regular devices. A 10 um pair of each regular device conducts 8.9 uS at vcm, about 112 kohm. We therefore draw the switch devices from the lvt flavours of the same kit, nfet_01v8_lvt at 0.5 um (the shortest length the kit models) and pfet_01v8_lvt at its shortest, 0.35 um. The inverters stay regular devices.

### Input switch S1

While S1 tracks vin in p1d, the bottom plate lags the input by (R_S1 + R_S3) Cs, and R_S1 changes with vin. The sampling instant therefore moves with the signal. A part of the lag that follows vin gives a second harmonic and a part that follows its square a third, each near w Delta R Cs/4 for a peak-to-peak change Delta R of R_S1 over the input range (R38). That estimate missed measured THD by up to 6 dB in both directions, so the thd run at ss, -40 C, 1.62 V with R and C high judges S1, and Delta R is a diagnostic.

S1 used to be the gate of S2, 24/60 um, and ranged from 112 to 381 ohm at ss, -40 C, 1.62 V, where THD at 11 fs/64 was -53.4 dB on the extracted block. Design review R29 had put that on the pair's headroom, and R32 traced it to S1. S1 is now its own cell, kirnoise_tgate_input, four times as wide. The switch bench lists R_S1 over the input range:

| vin - vcm | -0.4 V | -0.3 V | -0.2 V | -0.1 V | 0 | 0.1 V | 0.2 V | 0.3 V | 0.4 V |
|---|---|---|---|---|---|---|---|---|---|
| R_S1 at ss, -40 C, 1.62 V, R and C high | 32.4 | 42.0 | 60.5 | 88.5 | 88.9 | 60.1 | 42.6 | 33.4 | 28.0 |

The figures are in ohm. Delta R is 67.2 ohm, so w Delta R Cs/4 at 11 fs/64 with the high Cs of 2.2 pF is about -68 dBc. The THD sections below give the measured figures.

### Resistance

The switch bench measures each switch in place by drawing 1 uA through it, S1 over the whole input range of 0.5 to 1.3 V and the others at vcm. It runs as `python3 benches/plain_run.py build/benches/sky130/switch.spice --corner CORNER --netlist build/integrator/sky130/kirnoise_integrator.spice --out build/benches/sky130/switch/CORNER`. The budget is 1.6 kohm for the pair that is closed in each phase, S1 with S3 and S2 with S4.

| Corner | S1 worst | S1 least | Delta R | S1 at vcm | S3 | S2 | S4 | phase 1 pair | phase 2 pair | step per period |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V, R and C high | 95 | 28 | 67 | 89 | 861 | 356 | 859 | 957 | 1216 | -0.25 mV |
| ss_hot | 57 | 34 | 23 | 56 | 544 | 225 | 543 | 601 | 768 | -0.58 mV |
| tt | 35 | 27 | 8 | 35 | 338 | 140 | 338 | 374 | 478 | -0.99 mV |
| ff_cold | 22 | 19 | 3 | 20 | 195 | 81 | 195 | 218 | 276 | -1.88 mV |

The resistances are in ohm. The switches do not follow the R and C corners, and ss, -40 C, 1.62 V with R and C nominal gives the same resistances. The phase-2 pair keeps 24% of margin at the slow cold point.

S3 and S4 are smaller than S1 and S2 because their charge lands on the virtual-ground side. The charge that S1 and S2 inject goes to the driven bottom plate and is not integrated. We chose the widths of S2 to S4 and the nfet to pfet ratio of 0.4 in charge-injection trials on a lone hold capacitor, whose decks are not kept in the repository. The switch bench's step_mv below is the kept measure of what the switches leave on Cf.

### Charge injection

The last column of the table above is step_mv. The switch bench runs the integrator open loop with vin at vcm for 12 periods, and each period moves vout by the charge that the switches leave on Cf together with the OTA's offset. The bench's 100 Mohm DC path across Cf makes it read about 0.3% low. The k = 1/8 bench loop multiplies this error by 8, so ff_cold puts the output centre about 15 mV below vcm. After extraction the thd bench, which samples vout at the end of p2, finds its centre at -20.0 mV at ff_cold, and the supply bench, which averages vout over whole periods, at -26.6 mV. We have not traced the remaining millivolts between these figures.

## Results after extraction

`signoff run signoff/integrator_sky130.toml` extracts both cells and runs every bench on the extracted netlists at the three locked corners. The OTA rows run on the OTA extracted with wire resistance and capacitance. The integrator's rows run on the block extracted with capacitance only (signoff's default), because its transient benches would take more than an hour a corner on a resistance-extracted netlist. The run ends SIGNOFF PASS.

| Row | Limit | Design target | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | | 79.2 | 75.7 | 80.7 |
| ota_ugbw | at least 20 MHz | | 58.3 | 43.7 | 74.3 |
| ota_phase_margin | at least 60 deg | 65 deg | 76.5 | 82.8 | 70.3 |
| supply_current | at most 300 uA | 290 uA | 280.4 | 285.9 | 278.4 |
| integrator_thd | at most -60 dB | -63 dB | -74.3 | -62.7, target missed | -87.8 |
| dynamic_range | at least 68 dB | 69.2 dB | 71.23 | 70.63 | 71.70 |
| offset_sigma (stretch) | at most 2 mV | | 0.74 over 40 samples | | |
| settling (stretch) | at most 50 ns | | 49.2 | 69.8, missed | 36.9 |
| area (stretch) | at most 20000 um2 | | 26458, missed | | |

integrator_thd is measured with 0.4 V peak at vout at 3 fs/64 and 11 fs/64, from ideal vin and vcm sources with vout unloaded. A full-scale input above 11 fs/64 is outside the row, and nearer Nyquist it misses -60 dB at ss_hot and at ss, -40 C, 1.62 V.

The design targets are those we set for the mending over the crossing grid, not the specification's limits. Every binding row meets its limit at the three corners.

| Corner | thd_3_db | thd_11_db | largest other bin at 11 fs/64 | phase 1 | phase 2 | total noise | bandwidth 1 | bandwidth 2 | DR |
|---|---|---|---|---|---|---|---|---|---|
| tt | -90.0 | -74.3 | -104.2 dBc | 39.1 uV | 67.0 uV | 77.6 uV | 197.3 MHz | 31.4 MHz | 71.23 dB |
| ss_hot | -81.1 | -62.7 | -96.1 dBc | 42.2 uV | 71.7 uV | 83.2 uV | 109.0 MHz | 21.9 MHz | 70.63 dB |
| ff_cold | -93.0 | -87.8 | -95.0 dBc | 37.0 uV | 63.6 uV | 73.5 uV | 393.0 MHz | 43.2 MHz | 71.70 dB |

- THD at ss_hot misses the -63 dB target by 0.3 dB. Cc grew from 3.00 to 3.51 pF for the phase and gain margins over the grid (doc/ota.md), which lowers the first stage's slew at ss_hot to 38.9 V/us. The block of commit 345db4d, with Cc of 3.00 pF and the narrower S1, read -64.0 dB there in signoff run. We kept the margins, which the grid needs at every point, and the THD row's limit of -60 dB holds.
- The settling stretch row misses at ss_hot and the area stretch row misses by 32%. S1's cell made the column taller.

### Faults

The configuration plants both faults of the specification in a copy of the project, rebuilds the netlists and layouts with `make layouts`, and runs the one row each must fail.

| Fault | Patch | Must fail | Figures in `signoff run` |
|---|---|---|---|
| cc-fifth | tests/faults/cc_fifth.patch, XC1 of the OTA from W = 20.8 to 4.04 um | ota_phase_margin | 1.4 deg at tt, 9.3 deg at ss_hot, no figure at ff_cold (-5.6 deg in the bench log) |
| cs-quarter | tests/faults/cs_quarter.patch, XC1 of the integrator from eight units to two | dynamic_range | 66.40, 65.63 and 67.08 dB at tt, ss_hot and ff_cold |

Each patch changes one value in a schematic. The layouts follow on the rebuild, the Cs-quarter array as two rows with Cs in the centre column.

## Crossing grid

`make grid` extracts both cells with `signoff extract` and runs the crossing grid outside CI, with grid.py and plain_run.py at one ngspice thread a run (doc/benches.md). ota_ac covers all 225 points on the extracted OTA (doc/ota.md). supply, thd and dr run on the extracted block at the 27 points of tt, ss and ff by -40, 27 and 125 C by 1.62, 1.8 and 1.98 V with R and C nominal, at ss, -40 C, 1.62 V with R and C high, and at the five points of least phase margin in the ota_ac results. The tables below are build/grid/tables.md of that run.

| Row | Worst over 33 points | Point | Limit | Design target | Points past the target |
|---|---|---|---|---|---|
| supply current | 290.8 uA | ff, 125 C, 1.98 V | at most 300 uA | 290 uA at ss_hot | the worst point alone, by 0.8 uA |
| THD at 3 fs/64 | -76.0 dB | sf, -40 C, 1.62 V, R and C low | at most -60 dB | -63 dB | none |
| THD at 11 fs/64 | -62.4 dB | ss, -40 C, 1.62 V, R and C high | at most -60 dB | -63 dB | the worst point alone, by 0.6 dB |
| DR | 69.65 dB | ff, 125 C, 1.98 V | at least 68 dB | 69.2 dB at ss_hot | none |

Every binding row holds at every point, and the OTA's part of the grid (doc/ota.md) holds as well. The figures at some points of each kind:

| Point | supply current | THD at 11 fs/64 | DR |
|---|---|---|---|
| tt, 27 C, 1.8 V | 280.4 uA | -74.3 dB | 71.23 dB |
| ss, -40 C, 1.62 V | 274.6 uA | -63.8 dB | 73.53 dB |
| ss, -40 C, 1.62 V, R and C high | 275.4 uA | -62.4 dB | 73.97 dB |
| ss, 125 C, 1.62 V | 283.6 uA | -66.3 dB | 70.20 dB |
| ff, 125 C, 1.98 V | 290.8 uA | -67.9 dB | 69.65 dB |
| sf, -40 C, 1.62 V, R and C low, least phase margin | 277.1 uA | -68.3 dB | 73.11 dB |

- THD at 11 fs/64 is worst at -40 C and 1.62 V, where S1's lag and the first stage's slew both grow, and reads -63.8 dB there with R and C nominal. With the narrow S1 the same extracted point read -53.4 dB. Only the two ss points at -40 C and 1.62 V read worse than -66 dB. The next is ss at 125 C and 1.62 V, -66.3 dB.
- The supply current rises with temperature and supply, and ff at 125 C and 1.98 V passes the 290 uA of the target by 0.8 uA. That target was set for ss_hot, where signoff run reads 285.9 uA.
- DR is least hot, where kT and the OTA's noise grow.

The run took 37 minutes on eight cores that other runs shared part of the time, ota_ac on the extracted OTA about 10 of them and the transient benches the rest. Its ota_op results came from an earlier `grid.py run` of the same schematic netlist, which make found up to date. Each run's figures stay in build/grid/BENCH/results.csv and its log in build/grid/BENCH/POINT.

## Results on the schematic

The same benches on the schematic netlists through plain_run.py, `python3 benches/plain_run.py build/benches/sky130/BENCH.spice --corner CORNER --netlist build/integrator/sky130/kirnoise_integrator.spice --out build/benches/sky130/BENCH/schematic_CORNER`, with thd adding `--post "python3 checks/thd.py --limits signoff/integrator_sky130.limits.toml"` and dr adding `--post "python3 benches/noise_split.py"`.

| Row | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V, R and C high |
|---|---|---|---|---|
| supply current | 279.6 uA | 286.2 uA | 275.2 uA | 276.7 uA |
| THD at 3 fs/64 | -93.7 dB | -82.5 dB | -98.4 dB | -81.3 dB |
| THD at 11 fs/64 | -77.2 dB | -64.9 dB | -89.7 dB | -63.5 dB |
| DR | 70.89 dB | 70.34 dB | 71.30 dB | 73.73 dB |

### THD

11 fs/64 is the worse frequency everywhere. At ss_hot the second and third harmonics lead, at -67.7 and -68.2 dBc on the schematic (checks/thd.py's listing), from the first stage's slewing at 38.9 V/us. At ss, -40 C, 1.62 V with R and C high the harmonics spread from the second to the sixth, with HD6 on bin 2 at -67.0 dBc and HD2, HD3 and HD5 between -70.2 and -72.0 dBc. The largest bin outside the harmonics lies at -90.1 dBc or below in every record, so none of this is the simulator's floor (R41). With the narrow S1 this point read -54.3 dB on the schematic. The four-fold S1 takes the lag term to about -68 dBc by the estimate above, and what remains comes with the larger Cc, which lowers the slew there to 37.4 V/us.

### Dynamic range

The dr bench integrates the noise across Cs in each phase up to 100 times that phase's bandwidth. bandwidth1 is the switch RC seen from vin, and bandwidth2 the closed loop seen as vout following vcm. The post script noise_split.py splits each phase by device. At ss_hot on the schematic:

| Device | phase 1 | phase 2 thermal | phase 2 flicker | share of the power |
|---|---|---|---|---|
| XM1, input pair | | 35.2 uV | 11.5 uV | 18.6% |
| S3 pfet | 36.2 uV | | | 18.5% |
| XM2, input pair | | 32.7 uV | 11.4 uV | 16.2% |
| XM7, second-stage sink | | 24.4 uV | 3.5 uV | 8.2% |
| S4 pfet | | 22.2 uV | | 6.9% |
| XM4, load | | 18.7 uV | 4.9 uV | 5.0% |
| XM3, load | | 17.8 uV | 4.8 uV | 4.6% |
| S3 nfet | 18.2 uV | | | 4.5% |
| S2 pfet | | 14.6 uV | | 3.0% |

Devices under 3% stand in the bench's listing. Rz now gives 2.2% in XR1's body, 1.6% in its heads and 1.1% in XM9, and S1 2.4% in all. The first stage holds its gm/ID and gm3/gm1 at 14.6 and 0.62 at ss_hot, as R25 asks. This attribution comes from the per-device split, not from the spectrum's shape (R27).

signoff extracts the integrator with capacitance only, where every unit of Cs sits on cs_top and cs_bot. With wire resistance each unit has terminals of its own, and the labelled nets lie behind the wiring. `make dr-rc` extracts the block with wire resistance, writes a copy whose cs_top and cs_bot are the mean of Cs's unit terminals (capacitor_probe.py, doc/benches.md) and runs dr on it at tt. It gives 71.16 dB, against 71.23 dB from the capacitance-only extraction of `signoff run`, within the 0.2 dB that R43 allows. The phase-1 bandwidth falls from 197 to 148 MHz with the wiring's resistance, while the sampled noise depends on the capacitance.

### Settling

The settle bench takes a 0.4 V step in a p2 held for 400 ns and measures from p2 rising to the last time vout leaves 0.1% of the step around its final value, in both directions. After extraction the rising step is the slower at every corner, 49.2 ns against 47.5 ns at tt. The stretch row of 50 ns is met at tt and ff_cold and missed at ss_hot, 69.8 ns, where the larger Cc slows the first stage.

The level-shift doublet sits near 760 kHz at tt (doc/ota.md). Above the first pole the loop gain is close to gm1/(s Cc) whatever the second stage does, so the doublet only moves the loop gain by the ratio of the OTA's dominant pole to the doublet, about 1%. By the doublet rule the slow term is then that 1% of the doublet frequency over the loop's unity-gain frequency (beta times UGBW, about 32 MHz as bandwidth2 of the dr bench at tt), times the 0.4 V step. That is about 0.1 mV, which the 400 ns hold already lets decay by a further factor of e. The same bench with the hold raised to 6 us at tt (`--param hold=6u` on plain_run, out to build/benches/sky130/settle/tt_hold6u) gave steps of 0.399288 V and -0.400272 V against 0.399304 V and -0.400282 V in the 400 ns run, a difference of 16 uV and 10 uV, and settling times of 45.1 and 43.9 ns. The tail is below the hand bound and far inside the 0.1% band of 400 uV (R28).

## Checks of our own reductions

- **kT/Cs in phase 1.** Phase 1 reads 40.44 uV at tt on the schematic against kT/Cs = 45.52 uV for 2.000 pF at 300.15 K, a variance ratio of 0.79. The bench's white density across Cs is 2.244 nV/rtHz at 1 MHz, while the switch bench gives S1 and S3 at vcm as 35.0 and 338.2 ohm. The density is therefore 0.81 of 4kT times their sum in power. The shortfall is in the models' channel noise of a switch in deep triode, which a lone resistor would not show, and the split between S3 and S1 follows their resistances (a power ratio of 9.55 in noise_split's listing against 9.67). A run that measures a lone switch's noise density is not kept in the repository. A factor of 2 in the integration or a wrong unit would show as 0.5 or 2 and more against 0.79.
- **thd.py.** tests/checks/test_thd.py holds a hand case, a fundamental of 0.4 V with a second harmonic of 0.4 mV and a third of 0.2 mV. By hand THD = 10 log10((0.4e-3^2 + 0.2e-3^2)/0.4^2) = -59.03 dB, and thd.py gives -59.030 dB on samples printed to six digits as ngspice prints them.
- **Bench tests.** tests/benches/test_integrator_benches.py runs the supply, thd, settle, dr and switch decks on a stand-in integrator of ideal switches, capacitors and an ideal amplifier with known errors, and test_noise_split.py checks the split on written noise files.
- **Largest other bin of thd.py.** The tests add tones of known level to a sampled record and read them back within 0.02 dB, in bins 1, 5, 7 and 32.
- **Probe of Cs.** The dynamic range read at the mean of Cs's unit terminals on the block extracted with wire resistance is compared above with the capacitance-only extraction, and tests/benches/test_capacitor_probe.py holds the probe's mean and its noise against hand values on two units in ngspice.

- **Compensation figures of ota_op.** tests/benches/test_ota_op.py forms k, gm_II, the Rz limit, the crossover and the zero again from the figures that the bench prints (doc/benches.md).
- **Couplings.** tests/benches/test_couplings.py holds couplings.py against hand sums on written netlists.

## What is open

- THD at ss, -40 C, 1.62 V with R and C high is -62.4 dB and at ss_hot -62.7 dB after extraction, 0.6 and 0.3 dB short of the -63 dB target and within the -60 dB limit. The phase margin over the grid asked for Cc of 3.51 pF, and its slew costs these decibels (doc/ota.md).
- The supply current at ff, 125 C, 1.98 V passes the 290 uA target by 0.8 uA, within the 300 uA limit.
- The stretch rows for settling (69.8 ns at ss_hot) and area (26458 um2) miss.
- The OTA's gain at ss_hot stays 1.0 dB under the redesign's earlier target (doc/ota.md). The 60 dB limit is met.
- The SG13G2 crossing grid has not been run. It stands in signoff/pending under corners:crossings.
