Design review
=============

The findings R1 to R13 come from the design review of the plan, which its record places before any design work. R14 to R16 came afterwards from single-device and first-cut probes on the kits' models. A second reading of the plan and the specification added R17 and R18. R19 to R24 came from running the first landed OTA through benches outside the project and from reading its layout, and one more review of the class-AB change added R25 to R28. R29 and R30 came from the class-AB redesign itself, and R29 was rewritten once the plan's later review found its cause. R31, R32, R36 to R38 and R40 came from the plan's later review of the crossings that the locked corners leave out. R33 and R41 to R43 came from running the signed-off integrator's extracted block through its own benches at other tolerances, record starts, common modes and extractions. R34, R35, R39 and R44 came from the plan's SG13G2 probe, and the SG13G2 parts of every row describe the schematic, since the SG13G2 layouts belong to later issues. The integrator is laid out, and the rows from R17 on say what its benches showed on the schematic and after extraction. This table keeps each finding with its failing case, the fix we took and the test or run that covers it. A row whose part is not built yet says so, and its item stands in signoff/pending.

The runs named below are listed with their commands in doc/ota.md, doc/integrator.md, doc/ota_sg13g2.md, doc/integrator_sg13g2.md and doc/benches.md.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Test or run that covers it
   * - R1
     - high
     - A load mirror at gm3/gm1 = 0.5 needs about 0.5 V of overdrive, so the second-stage device gets too little gm for its current and runs into triode at the top of the output swing.
     - The loads run at gm/ID 10.8 at tt, so gm3/gm1 is 0.60. XM6 carries the loads' current density (113 uA on 90 um against 75 uA on 60 um), for a gm6 of 1.22 mS at tt. The class-AB drive adds XM7's gm above the level-shift doublet, 2.8 mS in all at tt. The loads are wider than the plan's gm/ID of 7.5 asks, for R15.
     - ota_ac prints gm, Vds and Vdsat of every device at the three corners on the extracted netlist, and margins.py reduces that table to the least Vds - Vdsat. ota_op prints the margin of each device by name on the schematic. ota_swing sweeps the follower over the output swing at ss_hot and prints the small-signal gain.
   * - R2
     - high
     - On SG13G2 at 1.08 V a pair at moderate inversion leaves the tail about 70 mV at ss_hot.
     - The SG13G2 pair is 120/2 um at 70 uA a side, gm/ID 13.1 at ss_hot and 22.6 at ss, -40 C. With vcm at 0.55 V the input side splits 1.08 V at ss_hot into 0.28 V for the tail node, 0.31 V across the pair and 0.50 V across the loads of 40/0.5 um.
     - ota_op on the schematic at ss_hot gives XM5 99 mV and the pair 132 mV above the saturation edge, and 92 and 223 mV at ss, -40 C, 1.08 V. The thd bench keeps the tail at 69 mV or more through its records at the four points of doc/integrator_sg13g2.md.
   * - R3
     - high
     - At ss_hot gm1 falls and the high MIM corner raises Cc, so an OTA designed for 30 MHz at tt misses the 20 MHz row.
     - gm1 is 1349 uS at tt with Cc = 3.51 pF, and the schematic gives 59.9 MHz at tt.
     - ota_ac at ss_hot in `signoff run signoff/integrator_sky130.toml`, on the extracted netlist, gives 43.7 MHz against the 20 MHz row. The schematic gives 45.0 MHz there.
   * - R4
     - high
     - A dynamic-range budget that leaves out flicker noise, the real gm3/gm1 and the second stage fails the 68 dB row at 125 C.
     - The OTA follows the four-term budget with the class-AB sink (pair 120/1.5 um, loads 60/0.75 um, Cc = 3.51 pF), and the dr bench measures every term by device.
     - dr on the schematic gives 70.34 dB at ss_hot and signoff run 70.63 dB after extraction, with the split by device in doc/integrator.md.
   * - R5
     - high
     - Switches that sit at vcm on SG13G2 are both off at ss, -40 C with minimum-length gates. The plan gives SKY130 the same budget at 1.62 V.
     - On SKY130 the regular nfet_01v8 and pfet_01v8 fail it too, and the switches use the lvt devices at 0.5 and 0.35 um, whose thresholds add up to 1.46 V at ss, -40 C, 1.62 V. On SG13G2 the thresholds fall with length, and the sum with body effect at vcm is 1.141 V at 0.13 um, 0.913 V at 0.5 um and 0.850 V for the chosen NMOS of 1.5 um with PMOS of 1 um. S2 is 36/72 um, S3 and S4 14/28 um. S1 is bootstrapped (R35).
     - The threshold bench at ss, -40 C, 1.62 V on SKY130 and at ss, -40 C, 1.08 V with R and C at wcs on SG13G2. The SKY130 switch bench gives 1244 and 1217 ohm for the two pairs at its slow cold point, and the SG13G2 one 1103 and 1535 ohm, against 1.6 kohm (doc/integrator.md, doc/integrator_sg13g2.md). Charge injection at ff with the high supply is the switch bench's step per period, -0.28 mV at ff_cold on SG13G2.
   * - R6
     - medium
     - At ff_cold gm1 rises and Cc falls while the PMOS gm6 hardly moves, so PM falls to 50 to 57 deg.
     - Rz follows R36 with a series lvt NMOS that tracks the second stage (R31). It is 591 ohm at tt and places the zero at 196 MHz against a crossover gm1/(2 pi Cc) of 61 MHz.
     - ota_ac at ff_cold in `signoff run signoff/integrator_sky130.toml`, on the extracted netlist, gives 70.3 deg against the 60 deg row, and the crossing grid covers the rest (R31). ota_load gives 50.3 deg into 2.5 pF at ff_cold on the schematic.
   * - R7
     - medium
     - A PM read as 180 deg plus the wrapped phase reads 248 deg for a healthy OTA driven at inn, and passes the Cc/5 fault.
     - ota_ac drives inp, takes the lag from the unwrapped phase relative to its 1 Hz value, prints the 1 Hz phase and prints no PM outside 0 to 180 deg.
     - tests/benches cases for a PM just inside and just outside 0 and 180 deg, an inverted drive and a 1 Hz phase just inside and outside 45 deg. The cc-fifth [[fault]] in signoff run with tests/faults/cc_fifth.patch gives 1.4 deg at tt, 9.3 deg at ss_hot and no PM (below 0) at ff_cold.
   * - R8
     - medium
     - The integrator has no DC feedback, so a transient bench without a loop drives vout to a rail and the supply row passes blindly.
     - supply, thd and settle run the integrator in the k = 1/8 bench loop and print no figure when the output centre lies more than 50 mV from its target. The dr bench gives the virtual ground a 10 Mohm DC path with noisy=0 and checks the same 50 mV at each operating point.
     - tests/benches/test_integrator_benches.py, with a stand-in integrator whose output centre sits just inside and just outside 50 mV in both directions for supply, thd and dr. On the schematic the centre lies between -29.2 mV (ff_cold) and 1.1 mV (ss_hot) in the supply bench.
   * - R9
     - medium
     - Under a layout fault signoff probes only nets labelled in the top cell, so the Cs/4 fault would error instead of being caught.
     - cs_top, cs_bot and vg carry labels on metal in the integrator's top cell (designs/integrator/sky130/layout.tcl).
     - The cs-quarter [[fault]] in signoff run: the layout rebuilds with two units of Cs and the dr bench probes the labelled nets of the extracted block, 66.40, 65.63 and 67.08 dB at tt, ss_hot and ff_cold against the 68 dB row. cc-fifth fails the phase-margin row the same way (R7). The SG13G2 faults stand in signoff/pending.
   * - R10
     - medium
     - A mirror of ratio 1 3, or a one-finger 1 1, cannot put both centroids at the row centre.
     - The mirror refuses a ratio list with more than one odd group and names the ratio, so 1 3 and a one-finger 1 1 are refused and 1 4 is accepted. The layout check that judges the drawn geometry is not built yet.
     - tests/tcl/ratio.test, which also checks each group's centroid from the description file for unequal groups in both orders. layout-check:centroid-dummy-ring stands in signoff/pending.
   * - R11
     - medium
     - With no gate current in the SKY130 models, an uncorrelated noise reduction overstates I_n about two times.
     - Not built yet. The noise study belongs to a later issue.
     - None yet. noise:direct-method stands in signoff/pending.
   * - R12
     - medium
     - trnoise interpolates linearly and shapes its own spectrum, so a sampled RC falls short of kT/C.
     - Not built yet. The noise study belongs to a later issue.
     - None yet. noise:sampled-rc stands in signoff/pending.
   * - R13
     - low
     - CI time was estimated near the 60-minute limit on two cores.
     - .ci/run prints the time of every step and of the whole run.
     - The CI log prints every step's time. With the thd bench at reltol 1e-4 and its record from period 128 (R41, R42), .ci/run on a clean clone of this 8-core machine took 412 s, of which make check took 404 s and signoff's spec group 312 s. One thd run takes about 260 s a corner on one thread, against about 130 s before. We have not timed a two-core machine since this change.
   * - R14
     - high
     - The SKY130 nfet model's channel thermal noise is 2.0 to 3.4 times (2/3) 4kT gm, which breaks a textbook noise budget.
     - The pair runs at gm/ID 17.9 at tt and 14.6 at ss_hot with Cc = 3 pF. The noise budget takes each device's gamma from the single-transistor bench.
     - device_noise.py at each device's OTA operating point gives the pair 2.99 times (2/3) 4kT gm at tt and 3.16 at ss_hot. The PMOS loads read 1.51 and 1.56, above the plan's 0.7 to 1.15. The dr bench's per-device split at ss_hot is in doc/integrator.md.
   * - R15
     - medium
     - The SKY130 pfet needs a Vsg of about 1.29 V at ss, -40 C, which leaves the pair and the tail about 0.17 V each at 1.62 V with vcm = 0.81 V.
     - vcm is 0.9 V, and the load is sized with the slow cold crossing in view.
     - ota_op through plain_run.py at ss, -40 C, 1.62 V. The least Vds - Vdsat is 95 mV on the tail XM5, and the pair keeps 121 mV. THD at that crossing misses, R29.
   * - R16
     - high
     - The SG13G2 nmos has a low intrinsic gain, so a plain two-stage OTA misses the 60 dB row at ss_hot.
     - The class-AB sink XM7 is cascoded by XM9 (160/0.5 um), whose gate comes from the diode XM10 on its own mirror leg, and XM6 is cascoded by XM14 for R44. The pair is at L = 2 um and vcm at 0.55 V.
     - ota_ac on the schematic gives 80.3, 75.1 and 84.5 dB at tt, ss_hot and ff_cold, and 75.1 dB at the least of the 405 grid points, with the first stage at 26.0 dB and the second at 47.7 dB at ss_hot by hand from ota_op (doc/ota_sg13g2.md).
   * - R17
     - medium
     - At 3 fs/64 and 0.8 Vpp out, S1 samples only the output's change per cycle, about 0.235 Vpp, so the thd bench never drives the pair past its linear range as a user at fs/6 would.
     - The thd bench runs at 3 fs/64 and at 11 fs/64 with 0.4 V peak at the output and reports the worse figure.
     - thd on the schematic at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V, at reltol 1e-4 (R41). 11 fs/64 is the worse frequency at every corner, -77.2, -64.9, -89.7 and -63.5 dB (the last with R and C high) against -93.7, -82.5, -98.4 and -81.3 dB at 3 fs/64. The finding holds.
   * - R18
     - medium
     - Settling measured against the value at the end of one p2 can never exceed the length of p2, so a slow OTA passes the settling row.
     - The settle bench holds p2 and p2d high for 400 ns after the step, takes the final value at the end of that phase, measures from p2 rising and runs both directions.
     - settle on the schematic gives 45.3, 62.7, 34.2 and 48.0 ns at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V. The class-A OTA gave 71.1 and 101.3 ns at tt and ss_hot, longer than a normal p2, which a one-phase bench could not have shown. The rule is held by the settling row of the specification, a stretch row that signoff prints with its figure at every run, not by a row of signoff/pending. The bench tests include a record that never enters its band.
   * - R19
     - high
     - 11 fs/64, 0.8 Vpp out: the class-A sink (130 uA) cannot discharge the load, feedback network and Cc fast enough, and the integrator's THD is far above -60 dB at tt and ss_hot, mostly second harmonic.
     - Class-AB sink, XM7's gate fed from o1 through Cb = 3 pF and biased from the bias leg through Rb, four xhigh_po segments of 58 kohm in all. The tail doubled to 16 units. With Cc of 3.51 pF (R31) the first stage slews at 38.9 V/us at ss_hot.
     - thd on the schematic with the class-AB OTA: -77.2 dB at tt, -64.9 dB at ss_hot and -89.7 dB at ff_cold, the worse of the two frequencies, against the class-A OTA's -55.8 and -49.5 dB at tt and ss_hot with an earlier bench. After extraction, in signoff run, -74.3, -62.7 and -87.8 dB.
   * - R20
     - high
     - DR at ss_hot: phase-2 noise across Cs near 96 uV with the landed OTA leaves about 0.2 dB over the 68 dB row.
     - The class-AB sink filters the bias leg before XM7's gate, and the budget uses the measured load gamma.
     - dr on the schematic gives 74.2 uV in phase 2 and 70.34 dB at ss_hot, 2.34 dB over the row, and 70.89 dB at tt. Phase 1 reads 0.79 of kT/Cs at tt. After extraction, in signoff run, 71.7 uV in phase 2 and 70.63 dB at ss_hot.
   * - R21
     - medium
     - Settling to 0.1% takes 60 to 90 ns with ideal switches, against the 50 ns stretch row.
     - Expected, as the settling section says. The class-AB OTA shortened it, and the doublet adds no visible tail (R28).
     - settle on the schematic with the real switches: 45.3 ns at tt, 62.7 ns at ss_hot, 34.2 ns at ff_cold, the rising step the slower. After extraction 47.4, 65.8 and 35.7 ns. The stretch row is printed unmet at ss_hot.
   * - R22
     - medium
     - PM into the integrator's phase-2 load, gain margin and the follower step are quoted in the OTA note from scratch runs that are not kept.
     - The ota_load bench measures PM and gain margin into the phase-2 network and into 2.5 pF, and the follower step. Rz and Rb at temperature and the device capacitances come from ota_op, and the sizing trials from trial.py. The figures that no kept run gave were removed.
     - ota_load at tt, ss_hot, ff_cold and ss, -40 C, 1.62 V (doc/ota.md): 87 deg or more and 16 dB or more in the phase-2 loop, 50.3 deg at worst into 2.5 pF. ota_op prints rz_ohm, rb_kohm and the device capacitances, and its tests hold them against lone-device runs.
   * - R23
     - medium
     - A bare PMOS row fails nwell.2a, because each unit's well leaves notches between units, and a bare NMOS row has no body tie. Only the ring hides both.
     - A row draws one well over all its units and over the generator's own wells, which reach past the diffusion and left notches until this fix. The transmission gate draws each transistor as a row in its own ring, the PMOS pair under one well.
     - tests/tcl/drc.test: a bare PMOS row fails only the tap rules nwell.4 and LU.3 in Magic's full rules, and every MOS primitive in its ring has none. The integrator passes drc in signoff run. The primitive sweep, bare and ringed, is not built, and primitives_sky130:* stands in signoff/pending.
   * - R24
     - medium
     - Supply rails of 0.28 um and ring metal of 0.29 um carry about 225 uA, and the mirror's vss rail shifts XM8's source by about 1 mV, a 1.7% error in the mirrored currents.
     - Supply rails 3 um wide on metal 5 along both long edges, widening into plates over the rows, via stacks from the source columns to the plates, ring bands tied to the rails about every 6 um (88 via stacks in all), and supply pins at both ends of each rail.
     - signoff run: the extracted OTA draws 273.3 uA at tt against 273.1 uA on the schematic, 0.07%, where the class-A layout differed by 0.6%. The rail resistance has not been extracted as a figure of its own.
   * - R25
     - medium
     - A tail 50% larger on the same pair drops its gm/ID at ss_hot from 14.5 to about 13 and raises gm3/gm1 to about 0.67, so the first-stage noise grows by 3 to 8%.
     - The pair widened with the tail from 80/2 um to 120/1.5 um, so its gm/ID stays at 17.9 at tt and 14.6 at ss_hot and gm3/gm1 at 0.60 and 0.62.
     - dr at ss_hot with per-device contributions, on the schematic: the pair gives 48.0 uV thermal in phase 2. After extraction the dr bench gives 70.63 dB at ss_hot, 1.4 dB over the 69.2 dB target. Its split there lists fingers under Magic's names, so the grouping by device stays the schematic's.
   * - R26
     - medium
     - SG13G2 at vcm 0.45 V: a tail grown for 30 V/us leaves its node near 0.10 V at ss_hot, and the cascoded sink needs 0.21 to 0.27 V at the 0.20 V output trough.
     - vcm is 0.55 V. The tail of 14 units gives Itail/Cc of 31.6 V/us at ss_hot, above the 19 V/us that SG13G2's 0.26 V steps ask. The thd bench prints the least Vds - Vdsat of XM5, XM7 and XM9 over its records.
     - thd on the schematic at the four points of doc/integrator_sg13g2.md. The tail keeps 69 mV or more. The sink devices leave saturation by up to 66 mV at the output's extremes at ss_hot, and THD there is -66.1 dB.
   * - R27
     - low
     - The plan blamed the second stage from the spectrum, but the first stage alone puts 37 to 46% of its power between 10 and 100 MHz.
     - The excess is attributed from the per-device split of the dr bench.
     - noise_split.py, the post script of dr, at ss_hot. With the class-A OTA XM8 and XM7 gave 39% of the power. With the class-AB OTA XM8 gives 0.3% and XM7 8.1%, and the input pair leads with 37% (doc/integrator.md).
   * - R28
     - low
     - The level-shift doublet sits near 90 kHz once XM7's gate is counted, and its slow term changes by only 11 to 15% over the 300 ns hold, so the settle bench cannot see a tail of up to about 3 mV.
     - Rb is 58 kohm, so the doublet sits near 760 kHz at tt. A hand bound of about 0.1 mV is recorded and checked once with a hold of 6 us. Rb may not be much larger, because the bias must recover from the integrator's start-up within the benches' settling periods (R30).
     - settle at tt with a 6 us hold moved the final values by 16 uV and 10 uV against the 400 ns hold, under the hand bound, and the settling times by 0.3 ns (doc/integrator.md).
   * - R29
     - medium
     - THD at ss, -40 C, 1.62 V was -53.9 dB on the schematic and -53.4 dB after extraction, against the -60 dB row. This row first put it on the pair's headroom under the pfet loads. The plan's later review (R32) showed the cause to be S1, whose resistance changed from 112 to 381 ohm over the input range there, so that the bottom plate's lag behind vin moved with the signal. More headroom for the pair did not help.
     - S1 is its own gate, kirnoise_tgate_input, four times as wide (R32).
     - thd at ss, -40 C, 1.62 V with R and C high on the extracted block in make grid (doc/integrator.md).
   * - R30
     - medium
     - The integrator starts with its output railed, and when the loop takes hold the step on o1 passes through Cb to XM7's gate. With Rb of 161 kohm the sink had not recovered when the supply bench's window opened at 3 us, and the supply read 339.4 uA at ss_hot. The kit models the xhigh_po body as a behavioural source, and ngspice drops its temperature coefficients, so the simulated Rb barely moves with temperature while the model card gives about -12% at 125 C and +11% at -40 C.
     - Rb of 58 kohm (four 2 um segments) with Cb = 3 pF. The recovery then fits the benches' settling periods, and the doublet stays far above the signal's needs at any Rb within the card's temperature range.
     - The trial rb_5p5 through trial.py and the supply bench at ss_hot (doc/ota.md). ota_op prints rb_kohm, and its tests hold it against a lone resistor at the same corner.
   * - R31
     - high
     - The extracted OTA's phase margin fell to 46.5 deg at ff, -40 C, 1.98 V with R and C high, with a gain margin near 4 dB. Rz was sized against gm6 alone, so the gain flattened into a shelf near 0 dB and the crossing jumped to 170 to 210 MHz.
     - Rz is XR1 (0.95 um of high_po) in series with XM9, an lvt NMOS in triode whose gate sits on vdd, so that its Vgs is XM6's Vsg and its resistance rises with temperature as 1/gm_II does. Cc grew from 3.00 to 3.51 pF. ota_ac prints the gain margin.
     - ota_ac over the 225 points of the crossing grid on the extracted OTA in make grid, with the least phase margin and gain margin and their points (doc/ota.md). The least phase margin is 65.5 deg at sf, -40 C, 1.62 V with R and C low and the least gain margin 8.4 dB at the same point with R high and C low, both past the targets of 65 deg and 8 dB.
   * - R32
     - high
     - R29 blamed the pair's headroom for THD of -54 dB at ss, -40 C, 1.62 V, while the cause was S1, which ranged from 112 to 381 ohm over the input range there.
     - S1 is its own cell, kirnoise_tgate_input, four times as wide as S2 (96/240 um of lvt devices), with an inverter three times as wide. The switch bench lists R_S1 over the input range and prints its Delta R.
     - The switch bench at ss, -40 C, 1.62 V with R and C high gives 28 to 95 ohm, a Delta R of 67 ohm. thd at that point on the extracted block in make grid (doc/integrator.md). It reads -62.4 dB at 11 fs/64 against -53.4 dB with the narrow S1, within the -60 dB row and 0.6 dB short of the -63 dB target, which Cc of 3.51 pF costs (R31).
   * - R33
     - medium
     - The committed decks hard-coded vcm = 0.9 V as the source and as the centre of the 50 mV check, so a vcm trial printed no figure at 0.85 V.
     - Every OTA and integrator deck takes vcm from `.param vcm=0.9`, for the Vcm source and for every centring condition. The OTA decks compare with the node v(vcm), the transient decks with the parameter through `.csparam vcm_level`. ota_swing steps its output about vcm and names its figures gain_low_db, gain_vcm_db and gain_high_db.
     - tests/benches/test_integrator_benches.py runs the supply and thd decks on the stand-in integrator at vcm = 0.9 V and 0.7 V, where a deck that kept 0.9 V anywhere would read 200 mV off centre and print no figure, and a centre 51 mV off at 0.7 V in both directions prints none. A second case reads every committed deck for the parameter and the source.
   * - R34
     - high
     - SG13G2: a class-AB OTA without a cascode reached 47 to 53 dB at ss_hot, Cc = 3 pF gave 41.7 to 58.7 deg at ff_cold, and XM7 kept 25 mV of margin at ss_hot at rest.
     - The sink is cascoded, vcm is 0.55 V and Cc 4 pF. The cascode's gate comes from the diode XM10, 0.5/0.5 um, fed by XM11 from the PMOS diode XM12, which the half unit XM13 mirrors from the reference, so the leg is a real mirror branch and its 9 uA counts in the supply. The narrow diode leaves XM7 53 mV at ss_hot at rest.
     - ota_op at ss_hot and at ss, -40 C, 1.08 V (53.4 and 53.4 mV), the ota_ac grid (PM at least 64.5 deg), and the offset bench's 40 samples, where XM7 carries 92.4 uA with a sigma of 2.36 uA at tt and 96.7 uA with 1.83 uA at ss_hot (doc/ota_sg13g2.md).
   * - R35
     - high
     - SG13G2: a transmission-gate S1 of lv devices ranges from 440 to 930 ohm at ss, -40 C, 1.08 V, and THD at 11 fs/64 was -45.4 dB there.
     - S1 is a bootstrapped lv NMOS drawn from kit devices, with its charging switches and a cap_cmim boost capacitor in the cell kirnoise_bootstrap. A transmission gate about ten times as wide would load vdd with about 25 uA of gate charging. The booster turns off in order, so that apart from the boosted gate no device sees more than vdd plus a clock edge's overshoot of at most 16 mV. The boosted gate reaches a + vdd, 2.04 V at ff_cold against the bulk of XM1, XM8 and the drain of XM9, which is stated in doc/integrator_sg13g2.md.
     - thd at ss, -40 C, 1.08 V with R and C at wcs gives -62.2 dB on the schematic, and at ss_hot -66.1 dB. The switch bench gives S1 from 37.1 to 45.8 ohm there, Delta R 8.6 ohm, and the booster's stress by device. The supply bench counts the booster's current, 240.9 to 260.7 uA at the four points of doc/integrator_sg13g2.md.
   * - R36
     - high
     - The plan's Rz row ignored the class-AB path. With gm_II = gm6 + k gm7 (k = Cb/(Cb + Cgg7)), Rz of 1176 ohm put the zero below the crossover.
     - Rz at most 1/gm_II + 1/(2 gm1) at every grid point. ota_op prints gm1, k, gm_II, the Rz limit and its margin, the crossover and the zero, and xm9_ohm.
     - ota_op at all 225 points on the schematic in make grid: the least margin is 2.6 ohm at fs, -40 C, 1.98 V with R and C high, where Rz is 626 ohm against a limit of 628 ohm (doc/ota.md). tests/benches/test_ota_op.py forms the figures again from the bench's own and holds them within 0.01%. The Cc/5 fault still fails the phase-margin row.
   * - R37
     - medium
     - The grid tied R to C, while R high with C low is the worst for the shelf, and the integrator's benches ran at nominal C only, where the switch lag is shortest.
     - plain_run.py takes any grid point as PROCESS_TEMP_SUPPLY_rRES_cCAP and refuses a pair that the kit's rescap files lack. grid.py runs the five R and C pairs as a separate axis, and the integrator's benches at ss, -40 C, 1.62 V with R and C high.
     - make grid (doc/benches.md). tests/benches/test_plain_run.py and test_grid.py hold the point names and lists.
   * - R38
     - medium
     - The input-switch budget of w Delta R Cs/2 was off by two and missed measured THD by up to 6 dB in both directions.
     - S1 is judged by thd at ss, -40 C, 1.62 V with R and C high. Delta R is a diagnostic, and w Delta R Cs/4 gives about -68 dBc for the new S1 there.
     - thd at that point in make grid, and the switch bench's r1_delta_ohm (doc/integrator.md).
   * - R39
     - low
     - SG13G2 loads of L = 1 to 2 um need 0.505 to 0.59 V of Vsg at ss_hot, more than the 0.50 V that the input-side split leaves.
     - The loads are 40/0.5 um, at Vsg 0.498 V at ss_hot. Their flicker noise is counted in the dr bench rather than in a hand budget.
     - dr at ss_hot with per-device contributions: XM4 and XM3 give 10.9% and 9.3% of the power, about half of it flicker, and DR is 66.33 dB against the 64 dB row and the 65.5 dB target (doc/integrator_sg13g2.md).
   * - R40
     - low
     - vg passed under the OTA's metal-5 vdd rail, which with S4's well gave 2.3 fF from vg to vdd.
     - The OTA's metal-5 vdd rail and plate leave a slot 1.5 um either side of vg's drop, and no vdd metal of the integrator lies over vg's route, within 1.5 um of it or over S4's switch rows, which the layout script checks. couplings.py tables each net's capacitance to vss, to vdd and to its largest neighbours.
     - couplings.py on the extracted block gives 1.48 fF from vg to vdd and 40.5 fF to vss (doc/integrator.md). tests/benches/test_couplings.py holds the script against hand sums.
   * - R41
     - high
     - thd at ngspice's default reltol of 1e-3 leaves a numerical floor of about -65 to -80 dBc in single bins of the 64-point record at 11 fs/64. The figure of -66.3 dB at tt after extraction, led by HD6 on bin 2, was that floor, and so was -66.7 dB at ff_cold.
     - thd runs at reltol 1e-4, set by an `.options` card, which survives the `reset` between records where an option set in the control script does not. checks/thd.py prints the largest bin outside DC, the fundamental and harmonics 2 to 7, and refuses a record whose largest such bin lies within 10 dB of the limit that it reads from the limits file.
     - The convergence runs in doc/benches.md on the capacitance-only extraction: at 11 fs/64, reltol 1e-4 and 1e-5 agree within 0.03 dB at tt (-76.20 and -76.23 dB) and at ss_hot (-64.02 and -63.99 dB), while 1e-3 reads -67.12 and -63.57 dB. signoff run now gives -76.20, -64.02 and -85.04 dB at tt, ss_hot and ff_cold. A floor that falls on a harmonic bin, as at 1e-3 on bin 2, is not seen by the check, and tests/checks/test_thd.py keeps that case as an expected failure.
   * - R42
     - medium
     - The THD record started after 64 periods, while the loop decays by 0.875 a period from an output near a rail, so start-up residue landed in bins 1 to 4, and thd.py ignored bin 1.
     - The record starts after 128 periods (`.param settling`). thd.py looks at bin 1 and every other bin outside the harmonics, as above.
     - The run tt_settling_64 in doc/benches.md, from period 64 at reltol 1e-4, shows the residue in bin 1 at -80.32 and -80.17 dBc and moves thd_3_db by 6.3 dB against the run from period 128. tests/checks/test_thd.py refuses a record with a decaying offset of 1 mV at its start and accepts the same record without it.
   * - R43
     - medium
     - dr probed the labelled nets cs_top and cs_bot, which on a netlist extracted with wire resistance sit behind up to 1079 ohm of wiring, and read 68.83 dB instead of about 70.56 dB at tt.
     - noise_split.py, the post script of dr, checks with benches/capacitor_probe.py that every capacitor across Cs sits on the probed nets, or that they are probes at the mean of Cs's unit terminals, and otherwise prints no figure. capacitor_probe.py writes such a probed copy of a netlist extracted with wire resistance, and `make dr-rc` runs dr on it.
     - make dr-rc at tt against signoff's capacitance-only figure (doc/integrator.md). tests/benches/test_capacitor_probe.py and test_noise_split.py hold the check and the copy on written netlists of the three forms and, through ngspice, the probe's mean and its noise.
   * - R44
     - medium
     - SG13G2's gain leaned on the lv PMOS model's self-gain, which the kit's users report as unphysical. With each PMOS's gds raised to an NMOS replica's, the first SG13G2 OTA of this issue kept 45.0 dB at ss_hot.
     - XM6 is cascoded by XM14, whose gate is the pbias node of the cascode bias leg. The loads cannot be cascoded within 1.08 V (R2, R39).
     - benches/pmos_gds.py puts a resistor across each PMOS from drain to source that raises its gds to that of an NMOS of the same size, current and drain voltage, without moving the bias, and runs ota_ac again. It gives 66.6, 61.1 and 71.6 dB at tt, ss_hot and ff_cold (doc/ota_sg13g2.md).
