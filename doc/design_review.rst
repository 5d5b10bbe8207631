Design review
=============

The plan of kirnoise was reviewed before any design work, and three more findings came from single-device and first-cut probes on the kits' models (R14 to R16). A second reading of the plan and the specification added R17 and R18. This table keeps each finding with its failing case, the fix we took and the test or run that covers it. A row whose part is not built yet says so, and its item stands in signoff/pending.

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
     - ROW_R1_FIX
     - ROW_R1_RUN
   * - R2
     - high
     - On SG13G2 at 1.08 V a pair at moderate inversion leaves the tail about 70 mV at ss_hot.
     - Not built yet. The SG13G2 OTA belongs to a later issue.
     - None yet. The SG13G2 rows stand in signoff/pending.
   * - R3
     - high
     - At ss_hot gm1 falls and the high MIM corner raises Cc, so an OTA designed for 30 MHz at tt misses the 20 MHz row.
     - ROW_R3_FIX
     - ROW_R3_RUN
   * - R4
     - high
     - A dynamic-range budget that leaves out flicker noise, the real gm3/gm1 and the second stage fails the 68 dB row at 125 C.
     - The pair and load sizes of the OTA follow the four-term budget (ROW_R4_SIZES). The dr bench belongs to the integrator and is not built yet.
     - None yet. integrator_sky130:spec:dynamic_range stands in signoff/pending.
   * - R5
     - high
     - Switches that sit at vcm on SG13G2 are both off at ss, -40 C with minimum-length gates.
     - Not built yet. The switches belong to the integrator.
     - None yet. The integrator rows stand in signoff/pending.
   * - R6
     - medium
     - At ff_cold gm1 rises and Cc falls while the PMOS gm6 hardly moves, so PM falls to 50 to 57 deg.
     - ROW_R6_FIX
     - ROW_R6_RUN
   * - R7
     - medium
     - A PM read as 180 deg plus the wrapped phase reads 248 deg for a healthy OTA driven at inn, and passes the Cc/5 fault.
     - ota_ac drives inp, takes the lag from the unwrapped phase relative to its 1 Hz value, prints the 1 Hz phase and prints no PM outside 0 to 180 deg.
     - ROW_R7_RUN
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
     - ROW_R10_FIX
     - ROW_R10_RUN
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
     - ROW_R13_RUN
   * - R14
     - high
     - The SKY130 nfet model's channel thermal noise is 2.0 to 3.4 times (2/3) 4kT gm, which breaks a textbook noise budget.
     - ROW_R14_FIX
     - ROW_R14_RUN
   * - R15
     - medium
     - The SKY130 pfet needs a Vsg of about 1.29 V at ss, -40 C, which leaves the pair and the tail about 0.17 V each at 1.62 V with vcm = 0.81 V.
     - vcm is 0.9 V, and the load is sized with the slow cold crossing in view.
     - ROW_R15_RUN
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
