Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan, and again later by a second reading of the plan. Each finding below names the failing case, its severity, the fix taken (or the reason for none) and the run or test that covers it. "Not run" marks a cover that does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Plain self-biased inverter at 0.6 V: the threshold sum moves by +0.23 V at ss_cold and -0.28 V at ff_hot, so g_m spreads by 70 or more against an R_N window of about 18, and a design sized for ss_cold exceeds the power row at tt.
     - high
     - Amplifier current set by a mirror of a reference from VDDIO.
     - ``make sweep`` (doc/sweep.md, plain inverter beside the split-bias amplifier); rows rn_0v6 and power.
   * - 2
     - Plain inverter at tt, 0.6 V: nfet_01v8_lvt at L 0.15 um has V_T of 0.60 V, so the nMOS at its trip point gives about 0.1 mS/pF against about 0.9 mS/pF needed.
     - high
     - Split DC bias. pMOS gate on XI, nMOS gate NG coupled through CG and held by the mirror.
     - devices bench (table in doc/porting.md); rn rows.
   * - 3
     - Preloaded osc bench with a dead amplifier still toggles CLK for 200 cycles, because the crystal rings down with 2 L_m/R_s = 185 us.
     - high
     - growth_ohm from the envelope of the motional current, preload at 0.7 of the running amplitude.
     - Project rows sustain (every corner, supply end and crystal) and rn_0v8.
   * - 4
     - R_N window computed without output conductance: with g_ds and R_f the ceiling falls from 53 to 23 mS, so the old 40 mS target at ff_hot was outside it.
     - high
     - Budget recomputed with the extended formula. The product runs near 60 uA in weak inversion, far below the ceiling.
     - rn rows at every corner; the R_N bench test on an ideal transconductor (tests/test_rn_bench.py). The model row model_rn is not run yet.
   * - 5
     - Buffer self-biased by its own feedback resistor: stage 1 clips, so a trip point 40 to 50 mV off VDD/2 becomes 3 to 4 % of duty error.
     - medium
     - BIN biased from a replica, not from the output.
     - Rows clk_duty_low and clk_duty_high.
   * - 6
     - Buffer and shifter at ss_cold, 0.6 V core, 1.98 V I/O: short nfet_01v8_lvt is weak, so core stages are slow and the shifter's pull-downs must beat pMOS with 1.38 V of drive.
     - medium
     - Core nMOS at L 0.5 um. Shifter pull-downs at L 0.5 um with series limiters whose gate sees only VDDIO - VDD while their half is pulled down.
     - Rows clk_cycles and clk_duty_*; shifter delay run at ss_cold and ff_hot and the crossings (see README).
   * - 7
     - CI time: at 120 k points one osc run takes 1 to 2 minutes.
     - low
     - startup bench at a 2 ns step; every bench's run time recorded.
     - CI wall time printed by .ci/run and recorded in the README.
   * - 8
     - Bias-loop phase margin read with the injection at the XI end gives a meaningless figure, and a failed operating point falls back to a transient without an error.
     - low
     - Injection in series with R_f at its XO end through the loop-break port XF of sopxo_core. Every bench's post step voids a run whose log shows a transient operating point.
     - Row stability_amp; tests/test_runlog.py.
