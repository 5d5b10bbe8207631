Design review
=============

The findings R1 to R13 come from the design review of the plan, which its record places before any design work. R14 to R16 came afterwards from single-device and first-cut probes on the kits' models. A second reading of the plan and the specification added R17 and R18. We checked the arithmetic of both by hand and found it right. Neither was simulated, because the integrator and its benches are not built yet. This table keeps each finding with its failing case, the fix we took and the test or run that covers it. A row whose part is not built yet says so, and its item stands in signoff/pending.

The runs named below are listed with their commands in doc/ota.md and doc/benches.md.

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
     - The loads run at gm/ID 10.8 at tt, so gm3/gm1 is 0.6. XM6 has 7 units of the load's unit against the 2 of XM4, which gives it the loads' current density, about 130 uA and a gm6 of 1.51 mS at tt. The loads are wider than the plan's gm/ID of 7.5 asks, for R15.
     - ota_ac prints gm, Vds and Vdsat of every device at the three corners on the extracted netlist, and margins.py reduces that table to the least Vds - Vdsat. ota_op prints the margin of each device by name on the schematic. ota_swing sweeps the follower over the output swing at ss_hot and prints the small-signal gain.
   * - R2
     - high
     - On SG13G2 at 1.08 V a pair at moderate inversion leaves the tail about 70 mV at ss_hot.
     - Not built yet. The SG13G2 OTA belongs to a later issue.
     - None yet. The SG13G2 rows stand in signoff/pending.
   * - R3
     - high
     - At ss_hot gm1 falls and the high MIM corner raises Cc, so an OTA designed for 30 MHz at tt misses the 20 MHz row.
     - gm1 is 681 uS at tt with Cc = 3 pF, and the schematic gives 37.1 MHz at tt.
     - ota_ac at ss_hot in `signoff run signoff/integrator_sky130.toml`, on the extracted netlist, gives 25.3 MHz against the 20 MHz row. The schematic gives 26.9 MHz there.
   * - R4
     - high
     - A dynamic-range budget that leaves out flicker noise, the real gm3/gm1 and the second stage fails the 68 dB row at 125 C.
     - The pair and load sizes of the OTA follow the four-term budget (pair 80/2 um, loads 40/1 um, Cc = 3 pF). The dr bench belongs to the integrator and is not built yet.
     - None yet. integrator_sky130:spec:dynamic_range stands in signoff/pending.
   * - R5
     - high
     - Switches that sit at vcm on SG13G2 are both off at ss, -40 C with minimum-length gates.
     - Not built yet. The switches belong to the integrator.
     - None yet. The integrator rows stand in signoff/pending.
   * - R6
     - medium
     - At ff_cold gm1 rises and Cc falls while the PMOS gm6 hardly moves, so PM falls to 50 to 57 deg.
     - Rz is 1.31 kohm at tt, above the 1.02 kohm of the plan's rule with our gm6, because the rule value left 66.7 deg at ff_cold. The zero sits near 80 MHz at tt.
     - ota_ac at ff_cold in `signoff run signoff/integrator_sky130.toml`, on the extracted netlist, gives 73.8 deg against the 60 deg row.
   * - R7
     - medium
     - A PM read as 180 deg plus the wrapped phase reads 248 deg for a healthy OTA driven at inn, and passes the Cc/5 fault.
     - ota_ac drives inp, takes the lag from the unwrapped phase relative to its 1 Hz value, prints the 1 Hz phase and prints no PM outside 0 to 180 deg.
     - tests/benches cases for a PM just inside and just outside 0 and 180 deg, an inverted drive and a 1 Hz phase just inside and outside 45 deg. The Cc/5 hand run in doc/benches.md with the patch tests/faults/cc_fifth.patch. The [[fault]] entry comes with the integrator, and faults:cc-fifth stands in signoff/pending.
   * - R8
     - medium
     - The integrator has no DC feedback, so a transient bench without a loop drives vout to a rail and the supply row passes blindly.
     - Not built yet. The rule is written into the supply, thd and settle descriptions in doc/benches.md.
     - None yet. The integrator rows stand in signoff/pending.
   * - R9
     - medium
     - Under a layout fault signoff probes only nets labelled in the top cell, so the Cs/4 fault would error instead of being caught.
     - Not built yet. cs_top, cs_bot and vg will carry labels in the integrator's top cell.
     - None yet. faults:cs-quarter stands in signoff/pending.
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
     - The CI log prints every step's time. A run of .ci/run on a clean clone on this 8-core machine took 34 s, of which make check took 31 s.
   * - R14
     - high
     - The SKY130 nfet model's channel thermal noise is 2.0 to 3.4 times (2/3) 4kT gm, which breaks a textbook noise budget.
     - The pair runs at gm/ID 18.1 at tt and 14.5 at ss_hot with Cc = 3 pF. The noise budget takes each device's gamma from the single-transistor bench.
     - device_noise.py at each device's OTA operating point gives the pair 3.00 times (2/3) 4kT gm at tt and 3.17 at ss_hot. The PMOS loads read 1.55 and 1.60, above the plan's 0.7 to 1.15, which holds only in weak inversion. The dr bench comes with the integrator.
   * - R15
     - medium
     - The SKY130 pfet needs a Vsg of about 1.29 V at ss, -40 C, which leaves the pair and the tail about 0.17 V each at 1.62 V with vcm = 0.81 V.
     - vcm is 0.9 V, and the load is sized with the slow cold crossing in view.
     - ota_op through plain_run.py at ss, -40 C, 1.62 V. The least Vds - Vdsat is 101 mV on the tail XM5, and the pair keeps 104 mV.
   * - R16
     - high
     - The SG13G2 nmos has a low intrinsic gain, so a plain two-stage OTA misses the 60 dB row at ss_hot.
     - Not built yet. The SG13G2 OTA belongs to a later issue.
     - None yet. The SG13G2 rows stand in signoff/pending.
   * - R17
     - medium
     - At 3 fs/64 and 0.8 Vpp out, S1 samples only the output's change per cycle, about 0.235 Vpp, so the thd bench never drives the pair past its linear range as a user at fs/6 would.
     - Not built yet. The thd bench description in doc/benches.md runs at 3 fs/64 and at 11 fs/64 with the same output amplitude and reports the worse figure.
     - None yet. integrator_sky130:spec:integrator_thd stands in signoff/pending.
   * - R18
     - medium
     - Settling measured against the value at the end of one p2 can never exceed the length of p2, so a slow OTA passes the settling row.
     - Not built yet. The settle bench description in doc/benches.md holds p2 and p2d high for at least 300 ns, takes the final value at the end of that phase and measures from p2 rising.
     - None yet. integrator_sky130:spec:settling stands in signoff/pending.
