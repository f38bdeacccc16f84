Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan (findings 1 to 8), and again by a second reading of the plan (findings 9 to 12). The split-biased squaring buffer, which replaced the planned replica-biased one, had its own review with short simulations of the schematic (findings 13 to 20). Finding 21 comes from the crossing runs. Each finding names the failing case, its severity, the fix taken (or the reason for none) and the run or test that covers it. "Not run" marks a cover that does not exist yet, and "open" marks a case that still fails and stands in signoff/pending.

Figures below come from schematic netlists. Runs named ``osc tt`` and so on are ``signoff sim signoff/sopxo.toml BENCH --corner CORNER``.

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
     - The planned replica bias was replaced by a split-biased first stage (finding 12) whose pMOS gate is set by a duty charge pump. Findings 13 to 20 review that change.
     - Rows clk_duty_low and clk_duty_high.
   * - 6
     - Buffer and shifter at ss_cold, 0.6 V core, 1.98 V I/O: short nfet_01v8_lvt is weak, so core stages are slow and the shifter's pull-downs must beat pMOS with 1.38 V of drive.
     - medium
     - Core nMOS at L 0.5 um. Shifter pull-downs at L 0.5 um with series limiters whose gate sees only VDDIO - VDD while their half is pulled down.
     - Rows clk_cycles and clk_duty_* at ss_cold with VDDIO 1.62 and 1.98 V (osc ss_cold).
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
   * - 9
     - Power read at 0.7 of the running amplitude. The amplifier's mean current depends on amplitude, so the power row could pass on a reading taken below the real operating point.
     - high
     - The running motional current is found per corner, core supply, I/O supply and crystal (doc/amplitude.md, ``make amplitude``), and the osc bench preloads at that current for power, cycles and duty. Only the sustain row preloads at 0.7 of it. In this circuit power falls as amplitude rises (tt, 0.6 V, 1.62 V, R_S 60 ohm: 54.2 uW at 0.7, 42.0 uW at the running current), so the old reading was high rather than low.
     - Row power and the clk rows (osc tt); growth_ohm at the running current is -4 to -10 ohm at tt, which confirms that preload.
   * - 10
     - The reference current is (VDDIO - V_GS)/R, so slow devices with VDDIO at 1.98 V and low resistors carry the most current and could push the nMOS into triode at 0.6 V.
     - medium
     - Project row rn_vddio (0.6 V core, VDDIO 1.62 and 1.98 V, every corner). The crossing of slow devices with low resistors at 1.98 V gives 421 ohm (doc/crossings.md), so the case did not fail in this circuit.
     - rn_vddio (rn tt, rn ss_cold, rn ff_hot); ``make crossings``.
   * - 11
     - growth_ohm read from the XI voltage mixes bias settling with crystal growth, and a preload that depends only on supply and crystal can exceed the real amplitude at ss_cold.
     - high
     - growth_ohm is fitted to the envelope of the motional current, and the preload depends on corner and both supplies. The window still starts after 20 cycles, as the osc bench is defined. Bias settling inside the window was not separated out and stays open.
     - Row sustain. Open part: pending row osc_window.
   * - 12
     - A plain first inverter in the squaring buffer, biased at its trip point, idles near 10 nA at ss_cold, 0.6 V and cannot swing its output across the next trip point, so CLK stops.
     - high
     - Split-biased first stage. The nMOS gate BINN is coupled from XI and held at the mirror level NBIAS, the pMOS gate BINP is coupled separately and held by the duty pump.
     - Row clk_cycles at ss_cold (osc ss_cold).
   * - 13
     - With the crystal at rest or at a few millivolts, the duty pump, the inverter chain and the sink switch form a loop that relaxes by itself. CLK carries a false clock of about 3.6 MHz (73 edges in 10 us, startup tt) and BINP swings about 11 % about its mean, for most of the millisecond of build-up.
     - high
     - Open. A preset of the pump output and a CLK gate released by an amplitude detector or an edge count are not built.
     - startup bench with the crystal at rest (row startup_buffer, open).
   * - 14
     - The pump balances charge at its sink gates, not at CLK. At ss_cold INB is low for 37.8 % of the period while IN is high for 48.6 %, and CLK duty falls to 39.4 to 39.6 %.
     - high
     - Open. Sensing CLK itself was tried (doc/failures.md) and failed in other ways. A differential pump driven from IN and INB is the next candidate.
     - Rows clk_duty_low and clk_duty_high (osc ss_cold, osc ff_hot).
   * - 15
     - The pump's ratio devices are 0.42 by 0.5 um in weak inversion, so mismatch moves CLK duty by several percent per sigma.
     - high
     - Open. Larger, common-centroid ratio devices or the differential pump of finding 14.
     - Rows clk_mc_duty_low and clk_mc_duty_high (osc tt, 10 samples).
   * - 16
     - stability.sp prints no buffer_pm_deg. An .ac run at the operating point sees the loop of finding 13, not the clocked loop.
     - medium
     - Open. A transient step into BINP with the crystal running settled the pump output in about 0.4 us without visible overshoot at tt and ss_cold, which is not a phase margin.
     - Row stability_buffer, open.
   * - 17
     - A start-up bench with a preloaded crystal would hide finding 13, and one that judges an oscillating node sample by sample against its operating point cannot settle.
     - medium
     - The startup bench starts with the crystal at rest, saves the pump output and CLK, and judges each input by its mean over one crystal period against its mean over the last 2 us. A mean that enters the band only inside those 2 us counts as not settled.
     - Rows startup_amp and startup_buffer; tests/test_settle.py.
   * - 18
     - The sink switch charges its gates from NBIAS, which ripples 17 to 26 mV at 39 MHz into the gate of the pump reference and the amplifier mirror. The mean shift is 0.7 mV.
     - low
     - None yet. A separate mirror leg for the switch is the fix when the pump is redesigned.
     - Not run in CI.
   * - 19
     - The second coupling capacitor loads the crystal: R_N at tt is 365 ohm with both capacitors and 367 ohm with one.
     - low
     - None needed. It is to be checked again after extraction.
     - rn rows, which include the buffer.
   * - 20
     - The pump output follows VDD less the V_SG of the wide first-stage pMOS. It falls to 0.15 V at ss_cold and rises to 0.71 V at ff_hot, 0.8 V, which leaves the sink mirror or the source near the edge of saturation.
     - low
     - None yet. To be resized with the pump of finding 14.
     - Not run in CI.
   * - 21
     - Fast devices with high resistors, a crossing that the specification's corners do not reach, give the least reference current. R_N at 0.6 V falls to 154 ohm at 70 C with VDDIO 1.62 V (doc/crossings.md).
     - medium
     - Open. The specification's ff_hot corner pairs fast devices with low resistors, where R_N is 271 to 325 ohm. A reference whose current does not follow the resistor corner would close it.
     - ``make crossings``, not run in CI.
