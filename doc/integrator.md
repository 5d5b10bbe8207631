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
| vin | input | signal, 0.8 Vpp full scale about vcm |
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

The model gives each MIM unit ca (W + dw)(L + dw) = 2 fF/um2 times 11.18 um squared, 250.0 fF. Each capacitor has its bottom plate on the driven side, as the plan asks, because the bottom plate carries the larger parasitic to substrate. Each gate's inverter is nfet_01v8 2/0.15 um and pfet_01v8 4/0.15 um, except S1's, which is four times as wide at 8/0.15 and 16/0.15 um. The three gate sizes are three cells with fixed sizes rather than one cell with parameters, because netgen compares a subcircuit instance with the subcircuit's default parameters and not with the instance's, as a netgen run on a parametrised copy showed. That run is not kept.

## Layout

The layout script reads every size from the netlisted schematic by instance name, the gates' devices from their subcircuits and the capacitors' unit and count from XC1 and XC2, and fixes only the arrangement. `make layouts` writes build/integrator/sky130/kirnoise_integrator.gds. The block measures 161.89 by 167.43 um.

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
- S1 is four times as wide as S2, so it reaches 17.2 um further west, and its 16 um inverter PMOS makes it 35.4 um tall against 23.4 um for S2. The column sets the block's height, and S1 adds 12.0 um to it. The OTA as built from its present schematic, 156.01 by 50.91 um, adds 3.2 um to both sides of the block.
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

The OTA's metal-5 vdd is to have a slot 1.5 um either side of the vg drop. No vdd metal of the block lies over vg's route or within 1.5 um beside it, and none crosses S4's switch rows and tracks, which carry vg. The layout script stops with an error if a change puts vdd there.

- S4's PMOS ring takes vdd from the rail just below it. The vdd strap for S3 to S1 rises west of S4 and steps east over S4's inverter, so it never passes over S4's switch tracks.
- S4's NMOS ring cannot then be reached from the vss straps above without crossing that step, so it takes vss on metal 4 from a new strap down the west edge, under the rising vdd.
- vss may lie over vg as a shield. The vss strip over the array ring's bottom band crosses the drop.
- The nearest vdd metal of the block to vg is the strap to S4's PMOS ring and the step over its inverter, 2.1 and 2.2 um west of S4's B strap.

### Parasitics

`signoff run` gives 1468.2 fF of wiring capacitance for the block. `signoff extract signoff/integrator_sky130.toml kirnoise_integrator` writes the extracted netlist build/extracted/kirnoise_integrator.spice (run by `make crossings`), and benches/sky130/couplings.py sums the capacitors of each net in it:

```
python3 benches/sky130/couplings.py build/extracted/kirnoise_integrator.spice vg cs_top cs_bot
```

The OTA's layout does not have XM9 yet, so `signoff extract` refuses the block. The table comes from an extraction of the same GDS against the OTA's schematic as its layout stands, without XM9 and with rz_mid joined to o1, in a scratch configuration that is not kept. It will be taken again once the OTA is redrawn with XM9 and the slot.

| Net | total | to vss | to vdd | largest couplings |
|---|---|---|---|---|
| vg | 178.1 fF | 40.6 fF | 1.70 fF | vout 101.4, OTA tail 9.5, OTA d1 8.4, cs_top 8.0, vcm 6.3, S4 clkb 0.99, p2 0.46 |
| cs_top | 157.0 fF | 32.3 fF | 5.59 fF | cs_bot 101.5, vg 8.0, vcm 5.8, S3 clkb 1.03, p2 0.90, S4 clkb 0.89, p1 0.48 |
| cs_bot | 220.3 fF | 43.4 fF | 4.57 fF | cs_top 101.5, vin 40.8, vcm 10.6, S1 clkb 7.3, vout 4.7, p1d 4.0, S2 clkb 2.05 |

- The 101 fF between each capacitor's plates comes from Magic's extraction inside the kit's unit cells, about 12.7 fF for each 11.03 um unit, on top of the model's 250 fF. doc/ota.md reads the same term in the OTA's arrays as a double count of the model's own capacitance. It adds about 5% to Cs and to Cf alike, so the gain Cs/Cf does not move.
- Of vg's 1.70 fF to vdd, 0.83 fF lies inside S4, between its B strap and tracks and its PMOS ring and well, and 0.10 fF inside the OTA's inn wiring. With the vdd strap across S4, as before this change, it was 1.95 fF. With the OTA's metal-5 vdd cut 1.5 um either side of the drop in a scratch copy of the GDS, it fell to 1.38 fF.
- cs_bot's 40.8 fF to vin lies inside S1, whose A and B tracks run the length of its 16-finger rows. It was 10.6 fF with S1 drawn as S2. It is the coupling across S1 itself, which S1 shorts while it conducts.
- The clock couplings come from inside the gates. Extractions of S1 and S4 alone gave the same couplings to within 0.07 fF. Those runs were scratch extractions of the layout work and are not kept.
- vg couples to the OTA's tail and d1 inside the OTA, at its input pair.

## Switches

### Device choice

The issue asked for switches of nfet_01v8 and pfet_01v8. At ss, -40 C and 1.62 V those devices cannot pass vcm. With its source at 0.9 V the nfet's threshold grows by body effect, and the pfet's threshold is high in this kit. The threshold bench measures each device alone with its source at vcm and its gate at the far rail, run as `python3 benches/sky130/plain_run.py benches/sky130/threshold.spice --corner ss_cold --netlist build/integrator/sky130/kirnoise_integrator.spice --out build/benches/sky130/threshold/ss_cold`.

| Device | L (um) | vth at ss, -40 C, 1.62 V | conductance per um of W |
|---|---|---|---|
| nfet_01v8 | 0.15 | 0.922 V | 0.52 uS |
| pfet_01v8 | 0.15 | 1.100 V | 0.37 uS |
| nfet_01v8 | 2 | 0.814 V | 0.40 uS |
| pfet_01v8 | 2 | 1.312 V | 0.14 nS |
| nfet_01v8_lvt | 0.5 | 0.729 V | 18.4 uS |
| pfet_01v8_lvt | 0.5 | 0.817 V | 15.0 uS |

Vtn + |Vtp| is 2.02 V for the shortest regular pair and 1.46 V for the lvt pair at the integrator's lengths (regular_vth_sum_v and lvt_vth_sum_v), against a supply of 1.62 V. The nfet's threshold falls with length and the pfet's rises, so no length closes the gap for the regular devices. A 10 um pair of each regular device conducts 8.9 uS at vcm, about 112 kohm. We therefore draw the switch devices from the lvt flavours of the same kit, nfet_01v8_lvt at 0.5 um (the shortest length the kit models) and pfet_01v8_lvt at its shortest, 0.35 um. The inverters stay regular devices.

### Resistance

The switch bench measures each switch in place by drawing 1 uA through it, S1 over the whole input range of 0.5 to 1.3 V and the others at vcm. It runs as `python3 benches/sky130/plain_run.py benches/sky130/switch.spice --corner CORNER --netlist build/integrator/sky130/kirnoise_integrator.spice --out build/benches/sky130/switch/CORNER`. The budget is 1.6 kohm for the pair that is closed in each phase, S1 with S3 and S2 with S4.

| Corner | S1 worst | S1 at vcm | S3 | S2 | S4 | phase 1 pair | phase 2 pair |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.62 V | 382 | 356 | 862 | 356 | 860 | 1244 | 1216 |
| ss_hot | 230 | 225 | 544 | 225 | 544 | 773 | 768 |
| tt | 142 | 140 | 338 | 140 | 338 | 480 | 478 |
| ff_cold | 89 | 81 | 195 | 81 | 195 | 284 | 276 |

All figures are in ohm. The phase-1 pair keeps 22% of margin at the slow cold crossing.

S3 and S4 are smaller than S1 and S2 because their charge lands on the virtual-ground side. The charge that S1 and S2 inject goes to the driven bottom plate and is not integrated. We chose the widths and the nfet to pfet ratio of 0.4 in charge-injection trials on a lone hold capacitor, whose decks are not kept in the repository. The switch bench's step_mv below is the kept measure of what the switches leave on Cf.

### Charge injection

The switch bench runs the integrator open loop with vin at vcm for 12 periods. Each period moves vout by the charge that the switches leave on Cf together with the OTA's offset (step_mv). The bench's 100 Mohm DC path across Cf makes it read about 0.3% low.

| Corner | step per period |
|---|---|
| ff_cold, -40 C, 1.98 V | -2.46 mV |
| tt | -1.41 mV |
| ss_hot | -0.76 mV |
| ss, -40 C, 1.62 V | -0.63 mV |

The k = 1/8 bench loop multiplies this error by 8, so ff_cold puts the output centre about 20 mV below vcm. The thd bench, which samples vout at the end of p2, finds its centre at -22.5 mV there, and the supply bench, which averages vout over whole periods, at -28.4 mV. We have not traced the remaining millivolts between these figures.

The switches are the same as with the class-A OTA. Their resistances moved by under 1 ohm with the new OTA, and step_mv by up to 0.3 mV, which is the OTA's offset.

## Results after extraction

`signoff run signoff/integrator_sky130.toml` extracts both cells and runs every bench on the extracted netlists at the three locked corners. The OTA rows run on the OTA extracted with wire resistance and capacitance. The integrator's rows run on the block extracted with capacitance only (signoff's default), because its transient benches take more than an hour a corner on a resistance-extracted netlist, as the section on the extracted OTA below shows. The run ends SIGNOFF PASS.

| Row | Limit | Design target | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | 76.7 dB | 79.2 | 75.7 | 80.7 |
| ota_ugbw | at least 20 MHz | 25.6 MHz | 89.0 | 63.5 | 111.0 |
| ota_phase_margin | at least 60 deg | 73.6 deg | 81.3 | 88.2 | 73.9 |
| supply_current | at most 300 uA | 285 uA | 276.9 | 282.2 | 274.6 |
| integrator_thd | at most -60 dB | -63 dB | -76.2 | -64.0 | -85.0 |
| dynamic_range | at least 68 dB | 69.2 dB | 70.56 | 70.08 | 70.97 |
| offset_sigma (stretch) | at most 2 mV | | 0.85 over 40 samples | | |
| settling (stretch) | at most 50 ns | | 47.4 | 65.8, missed | 35.7 |
| area (stretch) | at most 20000 um2 | | 24157, missed | | |

The design targets are those of the OTA's redesign, set at tt, ss_hot and ff_cold. They are not the specification's limits. Every binding row meets its limit, and every target is met except the OTA's gain at ss_hot, 1.0 dB short. doc/ota.md gives the four recorded attempts at the gain and why we kept the phase margin instead.

- The area misses its stretch row by 21%. The OTA's width of 152.81 um sets the block's width, and the array with its bars, 86.28 um tall, sits above it with the column beside it. The strip west of the column, as wide as the OTA leaves it, carries only the clock, vin and vcm wires.
- Settling misses at ss_hot, as on the schematic.
- THD at 11 fs/64 leads at every corner. At tt HD3 leads at -78.8 dBc, and at ss_hot HD2 at -65.7 dBc (checks/thd.py's listing). The largest bin outside the harmonics lies at -93.1 dBc or below in every record.
- An earlier run of the same block at ngspice's default tolerance gave -66.3 dB at tt and -66.7 dB at ff_cold, led by a term on bin 2 that did not scale with amplitude. That was the simulator's floor and not the layout (R41). The thd bench now runs at reltol 1e-4 and starts its record after 128 periods, and doc/benches.md gives the convergence runs that show it.

| Corner | thd_3_db | thd_11_db | output centre | phase 1 | phase 2 | total noise | DR |
|---|---|---|---|---|---|---|---|
| tt | -91.2 | -76.2 | -13.6 mV | 39.3 uV | 74.1 uV | 83.9 uV | 70.56 dB |
| ss_hot | -80.5 | -64.0 | -6.5 mV | 42.3 uV | 77.9 uV | 88.6 uV | 70.08 dB |
| ff_cold | -97.4 | -85.0 | -23.8 mV | 37.1 uV | 70.9 uV | 80.0 uV | 70.97 dB |

The extracted dynamic range is 0.3 to 0.5 dB better than the schematic's, because the extracted capacitors are about 5% larger (see the parasitics above). The dr bench's device split on the extracted netlist lists the transistors under Magic's names, finger by finger, so the split by device below comes from the schematic.

### Faults

The configuration plants both faults of the specification in a copy of the project, rebuilds the netlists and layouts with `make layouts`, and runs the one row each must fail.

| Fault | Patch | Must fail | Figures in `signoff run` |
|---|---|---|---|
| cc-fifth | tests/faults/cc_fifth.patch, XC1 of the OTA from W = 19.2 to 3.72 um | ota_phase_margin | 5.5 deg at ss_hot, no figure at tt and ff_cold, where the phase margin lies below 0 (-9.2 and -2.1 deg in the bench log) |
| cs-quarter | tests/faults/cs_quarter.patch, XC1 of the integrator from eight units to two | dynamic_range | 65.43, 64.77 and 66.14 dB at tt, ss_hot and ff_cold |

Each patch changes one value in a schematic. The layouts follow on the rebuild, the Cs-quarter array as two rows with Cs in the centre column.

## Crossings

`make -j6 crossings` runs each row's bench once on the extracted netlists at the crossings that the locked corners leave out. It extracts both cells with `signoff extract`, runs plain_run.py with the kit's corner files, and keeps each run's figures in build/crossings/BENCH.CORNER.txt.

| Row | ss, -40 C, 1.62 V | ff, 125 C, 1.62 V | ff, 27 C, R and C high | ss, 27 C, R and C low |
|---|---|---|---|---|
| ota_dc_gain | 74.1 | 75.5 | 79.1 | 79.4 |
| ota_ugbw | 120.0 | 63.9 | 119.3 | 81.4 |
| ota_phase_margin | 75.3 | 81.0 | 78.9 | 72.4 |
| supply_current | 271.9 | 283.1 | 279.0 | 275.4 |
| integrator_thd | -53.4, missed | -69.7 | -73.2 | -73.1 |
| dynamic_range | 73.10 | 69.38 | 70.58 | 70.47 |

Every row holds at every crossing except THD at the slow cold one, where the schematic misses too (-54.3 dB). The THD section below gives what is known of the cause. We have not mended it, and the miss stands in signoff/pending under corners:crossings. The THD figures come from the thd bench at reltol 1e-4 with its record from period 128. With the earlier bench they read -53.1, -69.3, -70.6 and -71.5 dB.

## Results on the schematic

The table gives the rows on the schematic netlists, without layout parasitics. The integrator's figures at tt, ss_hot and ff_cold came from `signoff run` at commit 687e24c, while the integrator had no layout and signoff held its rows to the schematic. `signoff sim signoff/integrator_sky130.toml BENCH --schematic --corner CORNER` runs the same benches on the schematic today. The slow cold column came from plain_run.py, as below.

| Row | Limit | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V |
|---|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | 79.2 | 75.7 | 80.7 | 74.2 |
| ota_ugbw | at least 20 MHz | 89.2 | 64.7 | 110.3 | 118.8 |
| ota_phase_margin | at least 60 deg | 84.4 | 90.5 | 77.0 | 81.4 |
| supply_current | at most 300 uA | 276.5 | 282.8 | 271.9 | 273.6 |
| integrator_thd, earlier bench | at most -60 dB | -74.1 | -64.6 | -72.8 | -53.9, missed |
| dynamic_range | at least 68 dB | 70.17 | 69.77 | 70.50 | 72.81 |
| settling (stretch) | at most 50 ns | 45.3 | 62.7, missed | 34.2 | 48.0 |

- The THD row came from the thd bench at reltol 1e-3 with its record from period 64. The THD section below gives the same netlist with today's bench.
- ss, -40 C, 1.62 V: `python3 benches/sky130/plain_run.py benches/sky130/BENCH.spice --corner ss_cold --netlist NETLIST --out build/benches/sky130/BENCH/ss_cold`, with the OTA netlist build/ota/sky130/kirnoise_ota.spice for ota_ac and the integrator netlist build/integrator/sky130/kirnoise_integrator.spice for the others. thd adds `--post "python3 checks/thd.py --limits signoff/integrator_sky130.limits.toml"` and dr adds `--post "python3 benches/sky130/noise_split.py"`.

### With the resistance-extracted OTA

Before the integrator had a layout, we ran its benches outside CI on the integrator's schematic netlist with the OTA that `signoff run` extracted with wire resistance and capacitance, put in by trial.py.

```
python3 benches/sky130/trial.py build/integrator/sky130/kirnoise_integrator.spice --subckt kirnoise_ota \
  --cell build/signoff/integrator_sky130/netlists/kirnoise_ota.spice --out build/trials/extracted_ota/kirnoise_integrator.spice
python3 benches/sky130/plain_run.py benches/sky130/BENCH.spice --corner CORNER \
  --netlist build/trials/extracted_ota/kirnoise_integrator.spice --out build/trials/extracted_ota/BENCH/CORNER
```

thd and dr add their post scripts as above. The 14,000 wire resistors of the extracted OTA make the transient benches slow, 17 minutes for the supply bench and more than an hour for thd on one thread, which is why these runs stay outside CI.

| Row | Design target | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| supply_current | 285 uA | 276.7 | 281.9 | 274.3 |
| integrator_thd | -63 dB | -74.0 | -63.5 | -74.4 |
| dynamic_range | 69.2 dB | 70.18 | 69.77 | 70.53 |
| settling (stretch) | | 48.0 | 66.0 | not run |

With the extracted OTA every integrator target of the redesign holds at the three corners, THD at ss_hot with 0.5 dB to spare, where the schematic kept 1.6 dB. The settling run at ff_cold was left out for time. These THD figures come from the thd bench as it was then, at ngspice's default reltol of 1e-3 and with its record from period 64. The drop to -66.3 dB at tt that the block's extraction showed with that bench was the simulator's floor, not the layout (R41).

### THD

The thd bench at reltol 1e-4 with its record from period 128, on the schematic netlist, as `python3 benches/sky130/plain_run.py benches/sky130/thd.spice --corner CORNER --netlist build/integrator/sky130/kirnoise_integrator.spice --out build/benches/sky130/thd/schematic_CORNER --post "python3 checks/thd.py --limits signoff/integrator_sky130.limits.toml"`.

| Corner | thd_3_db (3 fs/64) | thd_11_db (11 fs/64) | largest other bin, bin 3 and bin 11 records | output centre |
|---|---|---|---|---|
| tt | -96.1 | -78.5 | -105.2 dBc, -91.2 dBc | -12.1 mV, -11.9 mV |
| ss_hot | -82.3 | -65.4 | -94.2 dBc, -95.1 dBc | -4.5 mV, -4.5 mV |
| ff_cold | -90.7 | -83.3 | -85.7 dBc, -93.9 dBc | -22.6 mV, -22.7 mV |
| ss, -40 C, 1.62 V | -71.6 | -54.3 | -91.7 dBc, -79.1 dBc | -6.8 mV, -5.2 mV |

The same bench at reltol 1e-3 with its record from period 64 had given -74.1, -64.6, -72.8 and -53.9 dB at 11 fs/64 on this netlist. With the class-A OTA it read -55.8 dB at tt and -49.5 dB at ss_hot at 11 fs/64 (R19). The class-AB sink now gives the falling output its current, and the doubled tail gives the first stage 45.5 V/us at ss_hot. At ss_hot the second harmonic leads at 11 fs/64, -67.3 dBc against -71.6 dBc for the third (thd.py's listing), so 2.4 dB of margin remains to the -63 dB target.

The slow cold crossing misses the -60 dB row at 11 fs/64, with the harmonics spread from the second to the sixth (HD6 on bin 2 at -56.6 dBc). The class-A OTA missed here too. Design review R29 put this on the pair's headroom under the pfet loads. The plan's later review (R32 of the architecture's design review) traces it instead to S1, whose resistance changes with the input over its range, so that the sampling instant moves with the signal. The mend belongs to the issue that takes the integrator over the crossing grid, and the miss stands in signoff/pending under corners:crossings.

### Dynamic range

The dr bench integrates the noise across Cs in each phase up to 100 times that phase's bandwidth. bandwidth1 is the switch RC seen from vin, and bandwidth2 the closed loop seen as vout following vcm.

| Corner | phase 1 | phase 2 | total | bandwidth 1 | bandwidth 2 | DR |
|---|---|---|---|---|---|---|
| tt | 40.5 uV | 77.8 uV | 87.7 uV | 161.8 MHz | 34.7 MHz | 70.17 dB |
| ss_hot | 43.5 uV | 80.9 uV | 91.9 uV | 89.1 MHz | 24.5 MHz | 69.77 dB |
| ff_cold | 38.4 uV | 75.2 uV | 84.4 uV | 320.0 MHz | 47.6 MHz | 70.50 dB |
| ss, -40 C, 1.62 V | 33.1 uV | 55.6 uV | 64.7 uV | 63.7 MHz | 40.5 MHz | 72.81 dB |

signoff extracts the integrator with capacitance only, where every unit of Cs sits on cs_top and cs_bot. With wire resistance each unit has terminals of its own, and the labelled nets lie behind the wiring. `make dr-rc` extracts the block with wire resistance (`-D integrator_parasitics=rc`), writes a copy whose cs_top and cs_bot are the mean of Cs's unit terminals (capacitor_probe.py, doc/benches.md) and runs dr on it at tt. For the reading at the labels we ran the same deck on the unprobed netlist without the post script, which refuses it: `python3 benches/sky130/plain_run.py benches/sky130/dr.spice --corner tt --netlist build/extracted_rc/kirnoise_integrator.spice --out build/benches/sky130/dr/tt_rc_labels`.

| Netlist at tt | read at | phase 1 | phase 2 | total | bandwidth 1 | DR |
|---|---|---|---|---|---|---|
| capacitance only, `signoff run` | cs_top and cs_bot, the units' own nets | 39.3 uV | 74.1 uV | 83.9 uV | 155.8 MHz | 70.56 dB |
| wire resistance, `make dr-rc` | the mean of the unit terminals | 40.5 uV | 73.4 uV | 83.8 uV | 121.8 MHz | 70.56 dB |
| wire resistance, tt_rc_labels | the labels, behind the wiring | 66.2 uV | 78.1 uV | 102.3 uV | 121.9 MHz | 68.83 dB |

Read at the capacitor, the two extractions agree within 0.01 dB (70.5585 and 70.5648 dB), against the 0.2 dB that R43 allows. The wiring narrows the phase-1 bandwidth from 156 to 122 MHz, but the sampled noise depends on the capacitance and not on which resistors make it. At the labels the same netlist reads 1.7 dB low, because the wiring's own noise and the drop of the capacitor's current across it add to the voltage there.

The post script noise_split.py splits each phase by device. At ss_hot, from `signoff run`:

| Device | phase 1 | phase 2 thermal | phase 2 flicker | share of the power |
|---|---|---|---|---|
| XM1, input pair | | 39.6 uV | 11.6 uV | 20.2% |
| XM2, input pair | | 36.1 uV | 11.5 uV | 17.0% |
| S3 pfet | 32.1 uV | | | 12.7% |
| XM7, second-stage sink | | 25.8 uV | 3.4 uV | 8.1% |
| S4 pfet | | 22.9 uV | | 6.5% |
| XM4, load | | 21.0 uV | 4.9 uV | 5.5% |
| S1 pfet | 20.5 uV | | | 5.2% |
| XM3, load | | 19.5 uV | 4.8 uV | 4.8% |
| XR1 body, Rz | | 18.7 uV | | 4.1% |
| S3 nfet | 16.1 uV | | | 3.1% |

Devices under 3% are left out of this table and stand in the bench's listing. The bias diode XM8 now gives 0.3% and the Rb chain under 0.1%. Grouped as root sums of squares of the listing's rows, the switches give 54 uV, the first stage 61 uV thermal, the tail 13 uV and the second stage with its bias, Rz and Rb 37 uV, and the flicker of every device 18 uV.

| Term at 125 C | hand budget (architecture) | class-A OTA | class-AB OTA |
|---|---|---|---|
| switches | 74.1 uV | 50 uV | 54 uV |
| first stage, thermal | 56 uV | 63 uV | 61 uV |
| second stage and Rz, thermal | 28 uV | 79 uV | 37 uV |
| flicker | 20 uV | 25 uV | 18 uV |
| total | 99.1 uV, 69.1 dB | 116.6 uV, 67.70 dB | 91.9 uV, 69.77 dB |

The class-A OTA lost its dynamic range in the bias diode XM8, whose noise current the sink copied 14 times into the output node. In the class-AB OTA, Rb and Cb low-pass the bias leg at about 600 kHz before XM7's gate, so XM8's share fell from 24.4% to 0.3% and the second-stage group from 79 to 37 uV. The first stage holds its 61 uV with the wider pair, as R25 asks, because its gm/ID and gm3/gm1 stayed at 14.6 and 0.62 at ss_hot. The hand budget counts 2kT/Cs for the switches as an upper bound, and the bench gives less, for the reason under the checks below. This attribution comes from the per-device split, not from the spectrum's shape (R27).

### Settling

The settle bench takes a 0.4 V step in a p2 held for 400 ns and measures from p2 rising to the last time vout leaves 0.1% of the step around its final value, in both directions. The rising step is slower at every corner, 45.3 ns against 44.1 ns at tt. The class-A OTA needed 71.1 ns there. The stretch row of 50 ns is met at tt, ff_cold and the slow cold crossing and missed at ss_hot, 62.7 ns.

The level-shift doublet sits near 760 kHz at tt (doc/ota.md). Above the first pole the loop gain is close to gm1/(s Cc) whatever the second stage does, so the doublet only moves the loop gain by the ratio of the OTA's dominant pole to the doublet, about 1%. By the doublet rule the slow term is then that 1% of the doublet frequency over the loop's unity-gain frequency (beta times UGBW, 34.7 MHz as bandwidth2 of the dr bench), times the 0.4 V step. That is about 0.1 mV, which the 400 ns hold already lets decay by a further factor of e. The same bench with the hold raised to 6 us at tt (`--param hold=6u` on plain_run, out to build/benches/sky130/settle/tt_hold6u) gave steps of 0.399288 V and -0.400272 V against 0.399304 V and -0.400282 V in the 400 ns run, a difference of 16 uV and 10 uV, and settling times of 45.1 and 43.9 ns. The tail is below the hand bound and far inside the 0.1% band of 400 uV (R28).

## Checks of our own reductions

- **kT/Cs in phase 1.** Phase 1 reads 40.54 uV at tt against kT/Cs = 45.52 uV for 2.000 pF at 300.15 K, a variance ratio of 0.79. The bench's white density across Cs is 2.540 nV/rtHz at 1 MHz, while the switch bench gives S1 and S3 at vcm as 140 and 338 ohm. The density is therefore 0.81 of 4kT times their sum. The shortfall is in the models' channel noise of a switch in deep triode, which a lone resistor would not show, and the split between S1 and S3 follows their resistances (a power ratio of 2.41 in noise_split's listing against 2.42). A run that measures a lone switch's noise density is not kept in the repository. A factor of 2 in the integration or a wrong unit would show as 0.5 or 2 and more against 0.79.
- **thd.py.** tests/checks/test_thd.py holds a hand case, a fundamental of 0.4 V with a second harmonic of 0.4 mV and a third of 0.2 mV. By hand THD = 10 log10((0.4e-3^2 + 0.2e-3^2)/0.4^2) = -59.03 dB, and thd.py gives -59.030 dB on samples printed to six digits as ngspice prints them.
- **Bench tests.** tests/benches/test_integrator_benches.py runs the supply, thd, settle, dr and switch decks on a stand-in integrator of ideal switches, capacitors and an ideal amplifier with known errors, and test_noise_split.py checks the split on written noise files.
- **Largest other bin of thd.py.** The tests add tones of known level to a sampled record and read them back within 0.02 dB, in bins 1, 5, 7 and 32.
- **Probe of Cs.** The dynamic range read at the mean of Cs's unit terminals on the block extracted with wire resistance is compared above with the capacitance-only extraction, and tests/benches/test_capacitor_probe.py holds the probe's mean and its noise against hand values on two units in ngspice.

## What is open

- THD at the slow cold crossing misses the -60 dB row at 11 fs/64, -53.4 dB after extraction. It stands in signoff/pending under corners:crossings, which also waits for the SG13G2 crossing run.
- The OTA's gain at ss_hot is 1.0 dB under the redesign's target of 76.7 dB, with four recorded attempts in doc/ota.md. The 60 dB limit is met.
- The stretch rows for settling (65.8 ns at ss_hot) and area (24157 um2) miss.
