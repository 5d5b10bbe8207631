# kirnoise_integrator on SKY130

kirnoise_integrator is a stray-insensitive, delaying, non-inverting switched-capacitor integrator, H(z) = (Cs/Cf) z^-1/(1 - z^-1) with Cs = Cf = 2 pF, around the landed kirnoise_ota. Four transmission gates switch Cs, each with its own inverter for the complementary gate. The schematic is designs/integrator/sky130/kirnoise_integrator.sch, and the transmission gate is designs/integrator/sky130/kirnoise_tgate.sch. Every size is kept there. The block has no layout yet.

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
| xs1, xs2 | kirnoise_tgate | nfet_01v8_lvt 24/0.5 um, pfet_01v8_lvt 60/0.35 um, 4 fingers each | bottom-plate switches |
| xs3, xs4 | kirnoise_tgate | nfet_01v8_lvt 10/0.5 um, pfet_01v8_lvt 25/0.35 um, 2 fingers each | top-plate switches |
| xota | kirnoise_ota | doc/ota.md | OTA, inp on vcm |

The model gives each MIM unit ca (W + dw)(L + dw) = 2 fF/um2 times 11.18 um squared, 250.0 fF. Each capacitor has its bottom plate on the driven side, as the plan asks, because the bottom plate carries the larger parasitic to substrate. kirnoise_tgate takes wn, wp, nfn and nfp as parameters, so the layout reads each switch's size from its instance line. Its inverter is nfet_01v8 2/0.15 um and pfet_01v8 4/0.15 um.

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
| ss, -40 C, 1.62 V | 382 | 356 | 862 | 356 | 860 | 1244 | 1217 |
| ss_hot | 230 | 225 | 544 | 225 | 544 | 773 | 768 |
| tt | 142 | 140 | 338 | 140 | 338 | 480 | 478 |
| ff_cold | 89 | 81 | 195 | 81 | 195 | 284 | 276 |

All figures are in ohm. The phase-1 pair keeps 22% of margin at the slow cold crossing.

S3 and S4 are smaller than S1 and S2 because their charge lands on the virtual-ground side. The charge that S1 and S2 inject goes to the driven bottom plate and is not integrated. In sizing trials, whose decks are not kept in the repository, a single 24/28 um gate left 6.1 mV on a 2 pF hold capacitor at tt, about 27 fC from the nfet and 10 fC of the opposite sign from the pfet. With that gate in all four places the integrator's output sat 44 mV off centre in the k = 1/8 bench loop, close to the 50 mV centring condition. In the same trials an nfet to pfet width ratio of 0.4 brought the step on the hold capacitor to 0.4 mV at tt, and we kept that ratio.

### Charge injection

The switch bench runs the integrator open loop with vin at vcm for 12 periods. Each period moves vout by the charge that the switches leave on Cf together with the OTA's offset (step_mv). The bench's 100 Mohm DC path across Cf makes it read about 0.3% low.

| Corner | step per period |
|---|---|
| ff_cold, -40 C, 1.98 V | -2.73 mV |
| tt | -1.62 mV |
| ss_hot | -0.97 mV |
| ss, -40 C, 1.62 V | -0.79 mV |

The k = 1/8 bench loop multiplies this error by 8, so ff_cold puts the output centre 22 mV below vcm. The thd bench, which samples vout at the end of p2, finds its centre at -24.5 mV there, and the supply bench, which averages vout over whole periods, at -29.2 mV. We have not traced the remaining few millivolts between these figures.

## Results on the schematic

The table gives the six binding rows and the settling stretch row on the schematic netlists, without layout parasitics. The integrator benches and the OTA benches are described in doc/benches.md.

| Row | Limit | tt | ss_hot | ff_cold | ss, -40 C, 1.62 V |
|---|---|---|---|---|---|
| ota_dc_gain | at least 60 dB | 80.8 | 76.8 | 82.2 | 74.6 |
| ota_ugbw | at least 20 MHz | 37.1 | 26.9 | 48.1 | 44.7 |
| ota_phase_margin | at least 60 deg | 79.9 | 83.5 | 74.9 | 81.0 |
| supply_current | at most 300 uA | 231.8 | 234.4 | 229.0 | 230.6 |
| integrator_thd | at most -60 dB | -55.8, missed | -49.5, missed | -61.7 | -52.5, missed |
| dynamic_range | at least 68 dB | 68.37 | 67.70, missed | 69.00 | 70.94 |
| settling (stretch) | at most 50 ns | 71.1 | 101.3 | 51.7 | 72.6 |

The commands, from the repository root after `make`, are these.

- tt, ss_hot and ff_cold, OTA rows: `signoff sim signoff/integrator_sky130.toml ota_ac --schematic --corner CORNER`.
- tt, ss_hot and ff_cold, integrator rows: `signoff run signoff/integrator_sky130.toml`, which holds the integrator's rows to its schematic while it has no layout. `signoff sim signoff/integrator_sky130.toml BENCH --schematic --corner CORNER` gave the same figures.
- ss, -40 C, 1.62 V: `python3 benches/sky130/plain_run.py benches/sky130/BENCH.spice --corner ss_cold --netlist NETLIST --out build/benches/sky130/BENCH/ss_cold`, with the OTA netlist build/ota/sky130/kirnoise_ota.spice for ota_ac and the integrator netlist build/integrator/sky130/kirnoise_integrator.spice for the others. thd adds `--post "python3 checks/thd.py"` and dr adds `--post "python3 benches/sky130/noise_split.py"`.

In signoff run the OTA rows are held to the extracted OTA and read 80.7, 76.7 and 82.0 dB, 35.4, 25.6 and 46.0 MHz, and 78.3, 81.8 and 73.6 deg at tt, ss_hot and ff_cold (doc/ota.md).

### THD

| Corner | thd_3_db (3 fs/64) | thd_11_db (11 fs/64) | output centre |
|---|---|---|---|
| tt | -72.9 | -55.8 | -13.2 mV, -15.1 mV |
| ss_hot | -68.3 | -49.5 | -6.9 mV, -11.7 mV |
| ff_cold | -73.0 | -61.7 | -24.5 mV, -25.3 mV |
| ss, -40 C, 1.62 V | -74.6 | -52.5 | -7.9 mV, -7.9 mV |

At 11 fs/64 the second and third harmonics are close to equal, -58.9 and -58.8 dBc at tt (thd.py's listing). Each p2 then moves the output by up to 0.41 V and kicks the virtual ground far past the pair's linear range, and the falling output is slew-limited by the fixed 130 uA sink (design review R19). The OTA redesign takes this up. At 3 fs/64 every corner meets the row by 8 dB or more, which is why the bench runs both frequencies (R17).

### Dynamic range

The dr bench integrates the noise across Cs in each phase up to 100 times that phase's bandwidth. bandwidth1 is the switch RC seen from vin, and bandwidth2 the closed loop seen as vout following vcm.

| Corner | phase 1 | phase 2 | total | bandwidth 1 | bandwidth 2 | DR |
|---|---|---|---|---|---|---|
| tt | 40.5 uV | 100.0 uV | 107.9 uV | 161.8 MHz | 18.7 MHz | 68.37 dB |
| ss_hot | 43.5 uV | 108.2 uV | 116.6 uV | 89.1 MHz | 13.2 MHz | 67.70 dB |
| ff_cold | 38.4 uV | 92.7 uV | 100.4 uV | 320.0 MHz | 25.7 MHz | 69.00 dB |
| ss, -40 C, 1.62 V | 33.1 uV | 73.1 uV | 80.3 uV | 63.7 MHz | 20.7 MHz | 70.94 dB |

The post script noise_split.py splits each phase by device. At ss_hot, from `signoff run`:

| Device | phase 1 | phase 2 thermal | phase 2 flicker | share of the power |
|---|---|---|---|---|
| XM8, bias diode | | 55.7 uV | 14.6 uV | 24.4% |
| XM7, second-stage sink | | 43.7 uV | 7.3 uV | 14.5% |
| XM1, input pair | | 41.0 uV | 11.7 uV | 13.4% |
| XM2, input pair | | 37.3 uV | 11.6 uV | 11.2% |
| S3 pfet | 32.7 uV | | | 7.9% |
| XM6, second stage | | 25.2 uV | 1.0 uV | 4.7% |
| XM4, load | | 21.8 uV | 5.5 uV | 3.7% |
| XR1 body, Rz | | 21.6 uV | | 3.4% |
| XM3, load | | 20.5 uV | 5.4 uV | 3.3% |
| S1 pfet | 21.0 uV | | | 3.2% |
| S4 pfet | | 20.2 uV | | 3.0% |

Devices under 3% are left out of this table and stand in the bench's listing. Grouped as root sums of squares of the listing's rows, the switches give 50 uV, the first stage 63 uV, the tail 14 uV and the second stage with its bias and Rz 79 uV, all thermal, and the flicker of every device 25 uV.

| Term at 125 C | hand budget (architecture) | dr bench at ss_hot |
|---|---|---|
| switches | 74.1 uV | 50 uV |
| first stage, thermal | 56 uV | 63 uV |
| second stage and Rz, thermal | 28 uV | 79 uV with the bias diode, of which XM8 and XM7 give 71 uV |
| flicker | 20 uV | 25 uV |
| total | 99.1 uV, 69.1 dB | 116.6 uV, 67.70 dB |

The hand budget counts 2kT/Cs for the switches as an upper bound, and the bench gives less, for the reason in the comparison below. The first stage lies 12% over the hand term, partly because the loads read a gamma of 1.6 rather than the plan's 0.7 to 1.15 (R20). The large miss is the second stage. The hand budget left out the bias diode XM8, whose noise current the sink XM7 copies with a gain of 14 into the output node, and XM8 with XM7 give 39% of the power at ss_hot. A filter between the bias leg and XM7's gate should remove most of it. The class-AB sink of the next issue puts a large resistance there, and the redesign must show the result on this bench. This attribution comes from the per-device split, not from the spectrum's shape (R27).

### Settling

The settle bench takes a 0.4 V step in a p2 held for 400 ns and measures from p2 rising to the last time vout leaves 0.1% of the step around its final value, in both directions. The rising step is slower at every corner, 71.1 ns against 67.1 ns at tt. With UGBW near 37 MHz and beta near 0.45 this follows the plan's estimate of 60 to 90 ns, so the 50 ns stretch row stays unmet, as R21 expects.

The same bench with the hold raised to 6 us at tt (`--param hold=6u` on plain_run, out to build/benches/sky130/settle/tt_hold6u) gave the same 71.146 ns and 67.061 ns, and final values within 1 uV of the 400 ns run (steps of 0.399259 V and -0.400325 V in both). The class-A OTA has no level-shift doublet, so this run sets the reference for R28. The class-AB OTA must repeat it.

## Checks of our own reductions

- **kT/Cs in phase 1.** Phase 1 reads 40.54 uV at tt against kT/Cs = 45.52 uV for 2.000 pF at 300.15 K, a variance ratio of 0.79. The bench's white density across Cs is 2.540 nV/rtHz at 1 MHz, while the switch bench gives S1 and S3 at vcm as 140 and 338 ohm. The density is therefore 0.81 of 4kT times their sum. The shortfall is in the models' channel noise of a switch in deep triode, which a lone resistor would not show, and the split between S1 and S3 follows their resistances (a power ratio of 2.41 in noise_split's listing against 2.42). A run that measures a lone switch's noise density is not kept in the repository. A factor of 2 in the integration or a wrong unit would show as 0.5 or 2 and more against 0.79.
- **thd.py.** tests/checks/test_thd.py holds a hand case, a fundamental of 0.4 V with a second harmonic of 0.4 mV and a third of 0.2 mV. By hand THD = 10 log10((0.4e-3^2 + 0.2e-3^2)/0.4^2) = -59.03 dB, and thd.py gives -59.030 dB on samples printed to six digits as ngspice prints them.
- **Bench tests.** tests/benches/test_integrator_benches.py runs the supply, thd, settle, dr and switch decks on a stand-in integrator of ideal switches, capacitors and an ideal amplifier with known errors, and test_noise_split.py checks the split on written noise files.

## What is open

- The integrator has no layout yet, so every integrator row stands in signoff/pending.
- integrator_thd misses on the schematic at tt, ss_hot and the slow cold crossing, and dynamic_range misses at ss_hot. Both are the input to the OTA redesign.
- The settling stretch row misses at every corner.
