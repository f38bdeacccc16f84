Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan (findings 1 to 8), and again by a second reading of the plan (findings 9 to 12). The split-biased buffer with its duty pump had its own review with short simulations of the schematic (findings 13 to 20), and finding 21 came from the crossing runs. The pump was then dropped. The plan's review of the buffer change and the reference crossing gave findings B1 to B5. The as-built buffer that compares XI with XO was reviewed with simulations of the schematic (findings C1 to C7, doc/review_buffer.md), and the revision that answered them was reviewed again (findings R1 to R6, doc/review_revision.md). Finding L1 comes from reading the drawn blocks against the architecture's section on layout. Findings T1 and T5 come from the review of the plan's load trim, and T6 to T11 from a review of the as-built bank, its benches and rows, by reading and hand calculation with short runs on the extracted core and the schematic bank. Findings T2 to T4 come from the review of the plan's enable, ready flag and gated CLK, and E1 to E3 from a review of that part as built (the guard, the power-down devices and the ctrl's RTL and routed netlist), by reading, hand calculation and short ngspice runs on the schematic with the flow's netlist. Each finding names the failing case, its severity, the fix taken (or the reason for none) and the run or test that covers it. "Open" marks a case that still fails and stands in signoff/pending.

Figures of findings 1 to 21 and C1 to C7 come from schematic netlists. Runs named ``osc tt`` and so on are ``signoff sim signoff/sopxo.toml BENCH --corner CORNER``, and the rows named as covers run in ``signoff run`` on the extracted netlists of the drawn blocks. ``make square`` writes doc/square.md from the square bench (sopxo_bias, sopxo_buffer and sopxo_shifter alone on ideal sines, schematic).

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
     - The planned replica bias was replaced by a split-biased first stage (finding 12) whose pMOS gate is set by a duty charge pump. Findings 13 to 20 review that change. Both were dropped for the pair of finding B1, which has no self-bias.
     - Rows clk_duty_low and clk_duty_high.
   * - 6
     - Buffer and shifter at ss_cold, 0.6 V core, 1.98 V I/O: short nfet_01v8_lvt is weak, so core stages are slow and the shifter's pull-downs must beat pMOS with 1.38 V of drive.
     - medium
     - Core nMOS at L 0.5 um. Shifter pull-downs at L 0.5 um with series limiters whose gate sees only VDDIO - VDD while their half is pulled down.
     - Rows clk_cycles and clk_duty_* at ss_cold with VDDIO 1.62 and 1.98 V (osc ss_cold).
   * - 7
     - CI time: at 120 k points one osc run takes 1 to 2 minutes.
     - low
     - startup bench at a 5 ns step over 30 us; every bench's run time recorded.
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
     - growth_ohm is fitted to the envelope of the motional current, and the preload depends on corner and both supplies. The window then started after 20 cycles, and now starts after 60, once the buffer couplings have settled (doc/failures.md). A study with settles of 20, 400 and 700 cycles (doc/osc_window.md, schematic) gives 88.5, 54.1 and 45.4 ohm at ss_cold, 0.6 V, 1.62 V, R_S 60 ohm, and 39.5, 32.8 and 29.7 ohm at ff_hot, 0.8 V, 1.98 V, R_S 10 ohm, the least margin of the row. The 20-cycle figure is therefore high by 10 to 43 ohm, from the bias still settling and the amplitude growing, but in no case does the growth change sign, so the 60-cycle settle is kept for the sustain runs too.
     - Row sustain; ``make osc-window`` (not in CI).
   * - 12
     - A plain first inverter in the squaring buffer, biased at its trip point, idles near 10 nA at ss_cold, 0.6 V and cannot swing its output across the next trip point, so CLK stops.
     - high
     - First stage biased from the NBIAS mirror. In the built buffer it is a differential pair whose tail is four units of the mirror (finding B1).
     - Row clk_cycles at ss_cold (osc ss_cold).
   * - 13
     - With the crystal at rest or at a few millivolts, the duty pump, the inverter chain and the sink switch form a loop that relaxes by itself. CLK carries a false clock of about 3.6 MHz (73 edges in 10 us, startup tt) and BINP swings about 11 % about its mean, for most of the millisecond of build-up.
     - high
     - Closed. The duty pump, its reference and its switch were removed with the buffer of finding B1. The buffer keeps no loop that could run by itself, and the aligner latch holds IN low and INB high with the crystal at rest.
     - Project row quiet_start (startup bench, CLK edges in the last 10 us, every corner and crossing).
   * - 14
     - The pump balances charge at its sink gates, not at CLK. At ss_cold INB is low for 37.8 % of the period while IN is high for 48.6 %, and CLK duty falls to 39.4 to 39.6 %.
     - high
     - Closed. The duty pump, its reference and its switch were removed with the buffer of finding B1. Each CLK edge is now taken from the rising edge of IN or of INB, the same kind of edge of each chain.
     - Rows clk_duty_low and clk_duty_high (osc, every corner).
   * - 15
     - The pump's ratio devices are 0.42 by 0.5 um in weak inversion, so mismatch moves CLK duty by several percent per sigma.
     - high
     - Closed. The duty pump, its reference and its switch were removed with the buffer of finding B1.
     - Rows clk_mc_duty_low and clk_mc_duty_high (osc tt, 10 samples).
   * - 16
     - stability.sp prints no buffer_pm_deg. An .ac run at the operating point sees the loop of finding 13, not the clocked loop.
     - medium
     - Superseded by finding B5. The built buffer keeps no negative-feedback loop.
     - Row stability_buffer, which stays in signoff/pending with that reason.
   * - 17
     - A start-up bench with a preloaded crystal would hide finding 13, and one that judges an oscillating node sample by sample against its operating point cannot settle.
     - medium
     - The startup bench starts with the crystal at rest, saves the buffer's inputs and CLK, and judges each input by its mean over one crystal period against its mean over the last 2 us. A mean that enters the band only inside those 2 us counts as not settled.
     - Rows startup_amp, startup_buffer and quiet_start; tests/test_settle.py.
   * - 18
     - The sink switch charges its gates from NBIAS, which ripples 17 to 26 mV at 39 MHz into the gate of the pump reference and the amplifier mirror. The mean shift is 0.7 mV.
     - low
     - Closed. The duty pump, its reference and its switch were removed with the buffer of finding B1.
     - Nothing left to cover.
   * - 19
     - The second coupling capacitor loads the crystal: R_N at tt is 365 ohm with both capacitors and 367 ohm with one.
     - low
     - None needed. With the pair of finding B1, removing both 0.5 pF couplings raises R_N by 3.7 ohm at tt, 3.4 ohm at ss_cold and 2.9 ohm at ff_hot (review of finding C1's buffer, rn bench, schematic).
     - rn rows on the extracted netlists, which include both couplings.
   * - 20
     - The pump output follows VDD less the V_SG of the wide first-stage pMOS. It falls to 0.15 V at ss_cold and rises to 0.71 V at ff_hot, 0.8 V, which leaves the sink mirror or the source near the edge of saturation.
     - low
     - Closed. The duty pump, its reference and its switch were removed with the buffer of finding B1.
     - Nothing left to cover.
   * - 21
     - Fast devices with high resistors, a crossing that the specification's corners do not reach, give the least reference current. R_N at 0.6 V falls to 154 ohm at 70 C with VDDIO 1.62 V (doc/crossings.md).
     - medium
     - Closed. The reference resistor was cut from 240 to 160 kohm (7.5 uA at tt). Fast devices with high passives at 70 C and 1.62 V now give 301 ohm at 0.6 V and 310 ohm at 0.8 V (review of finding C1's buffer, rn bench, schematic). Power at tt stays under the plan's 90 uW.
     - Project row crossing_rn in signoff/sopxo_crossings.toml (rn bench at ff_high_passives, 0.6 and 0.8 V).
   * - B1
     - XO is not an inverted copy of XI. At the running amplitude XO lags the inverse of XI by about 11 degrees with R_S 60 ohm and 2 degrees with 10 ohm, and XO clips, so separate first stages on XI and XO would carry about 3 % of duty into CLK.
     - medium
     - The first stage is a differential pair that compares BA (coupled from XI) with BB (coupled from XO), and each chain takes its CLK edge from the crossing of the difference. On the square bench 10 degrees of XO phase moves duty by at most 1.6 points at every corner and crossing (doc/square.md).
     - Rows clk_duty_* and clk_typ_duty_* (osc, every corner, both crystals); row buffer_skew at -10, 0 and +10 degrees (signoff/sopxo_buffer.toml, extracted buffer).
   * - B2
     - A squaring bench fed by ideal antiphase sines has no phase offset and no clipping, so it judges duty and mismatch too kindly.
     - medium
     - The square bench carries the osc bench's amplitude and DC and a phase parameter, serves the design study only (doc/square.md), and every duty row stays on osc.
     - Rows on osc. ``make square`` is not run in CI.
   * - B3
     - Delay mismatch between the two chains goes straight into the high time, and four-stage chains would differ by about 0.5 ns sigma at tt and several ns at ss_cold.
     - high
     - Each chain is the shared first stage and one driver into the shifter. The drivers' pMOS is 12.6 um, because at ss_cold it runs in weak inversion and set most of the spread (doc/failures.md). With 30 seeds the square bench gives 0.14 ns sigma of high time at tt and 0.48 ns at ss_cold, 0.6 V, 1.98 V (doc/square.md).
     - Rows clk_mc_duty_low and clk_mc_duty_high (osc tt, 10 samples, 48.9 to 53.4 % extracted) and project rows clk_mc_ss_duty_low and clk_mc_ss_duty_high (osc ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, 10 samples). On the extracted osc the ss_cold spread is about twice the square bench's, and clk_mc_ss_duty_high misses at 60.54 % (open, signoff/pending).
   * - B4
     - The plain self-biased first stage at ss_cold, 0.6 V idles in deep weak inversion and cannot swing across the next trip point at the running input amplitude.
     - medium
     - The stage was simulated with XI at its running amplitude and failed (0.328 to 0.347 V at ss_cold), which doc/failures.md keeps. The first stage is biased from mirrors of NBIAS instead.
     - ``make plain-stage`` (not in CI); rows clk_cycles at ss_cold.
   * - B5
     - A single series injection into a self-biased stage's feedback resistor reads the ratio of resistor to capacitance rather than the loop, so stability_buffer could print a margin that describes nothing.
     - medium
     - The built buffer keeps no negative-feedback loop. Its only feedback is the diode connection of xpb1 to xpb3 and the aligner latch xlan, xlap, xlbn, xlbp, while BA and BB hang on xrba and xrbb from NCM. A double injection has no loop to read.
     - Row stability_buffer stays in signoff/pending with that reason, naming those netlist lines. Row quiet_start shows that nothing in the buffer runs by itself.
   * - C1
     - sf_cold, 0.6 V, 1.98 V, R_S 60 ohm with mismatch: seven of nine seeds outside 40 to 60 % (26.9 to 70.9 %), because the driver pMOS of 2.1 um held IN at 0.53 V against the aligner and the shifter needs 0.50 to 0.60 V.
     - high
     - Driver pMOS of 12.6 um and aligner nMOS halved to 0.5 um. IN and INB now reach 0.61 to 0.62 V at 0.6 V at every corner and crossing of the square bench (doc/square.md).
     - Rows clk_duty_* at every corner; row crossing_quiet_start; the osc bench at sf_cold in ``make crossings`` (not in CI).
   * - C2
     - ss_cold, 0.6 V, 1.98 V, R_S 60 ohm with mismatch: duty sigma 1.6 ns (35.8 to 62.6 %), set by the load and driver devices, because each first-stage edge was driven by a small difference of tail and load current.
     - high
     - Tail of four units with loads of two units each, so each falling edge is driven by two units, and the driver pMOS of finding C1. Square bench sigma 0.48 ns at ss_cold with 30 seeds.
     - Project rows clk_mc_ss_duty_low and clk_mc_ss_duty_high (osc ss_cold, 10 samples). The high row misses at 60.54 % on the extracted netlists (finding B3).
   * - C3
     - XO 10 degrees off antiphase moved duty by 4.9 points at ss_cold and 10 points at sf_cold with high passives (square runs), because the tail in triode and the slow drivers turned the common mode of the two crossings into delay.
     - high
     - Gates raised to NCM, a tap on the reference resistor 90 to 125 mV above NBIAS, the larger tail and the wider drivers. The square bench now gives 0.7 to 1.6 points at ss_cold and 0.9 to 1.1 at sf_cold for 10 degrees.
     - Row buffer_skew at -10, 0 and +10 degrees, 0.6 and 0.8 V, every corner (signoff/sopxo_buffer.toml, extracted buffer).
   * - C4
     - With the crystal at rest the tail sat at 52 to 73 mV, in triode, and carried only 1.2 to 1.45 times one load.
     - medium
     - Gates at NCM. The tail sits at 75 to 121 mV at the crossings (doc/square.md). At ss_cold with 1.62 V this is 3 U_T, short of the 30 mV margin over V_DSAT that the review asked for, so the tail carries about 95 % of its saturated current there.
     - Duty rows at ss_cold; the square bench's tail column (not in CI).
   * - C5
     - The aligner held back the driver that moved first, so IN and INB ramped for 6 to 10 ns at ss_cold and sf_cold, and its small pMOS had the largest threshold sigma of the chain.
     - medium
     - The drivers are now six times the old pMOS width and the aligner nMOS is halved, so the aligner only finishes the edge of the slower chain. Its pMOS stays at 0.7 um. With 30 seeds the chains' sigma is within the budget of finding B3, so the aligner pMOS was not enlarged.
     - Rows clk_mc_* and clk_mc_ss_*.
   * - C6
     - PB sits at 0.145 V at ss_cold and 0.105 V at sf_cold with high passives, at the edge of the load-bias unit's saturation, and the note beside it claimed more.
     - low
     - The note was corrected. The diode was not widened, because the loads are now twice the diode's width and a wider diode would double their area again. The tail-to-load ratio of four to two makes the edges less sensitive to this error than before.
     - Duty rows at ss_cold and the crossings; not covered by its own figure.
   * - C7
     - Stale records: the crossing record still gave 154 ohm, the pending list named the duty pump, and the overview named a 240 kohm reference.
     - low
     - The crossing record, pending list, README and porting note were rewritten.
     - ``make crossings`` (doc/crossings.md) and signoff/pending.
   * - R1
     - Below a threshold amplitude CLK stops or runs far from 50 %. On the square bench at sf_cold, 0.6 V, 1.98 V it stays high from 50 to 100 mV per pin, gives 86.9 % at 150 mV and is clean from 200 mV, while XI runs at 0.33 V there, so build-up passes through a dead band. A tail of twice one load leaves the surplus current in the side that should be off.
     - medium
     - Loads of three units against tails of four, five or six were tried and made mismatch and phase worse (doc/failures.md). The least amplitude is recorded by the square bench's amplitude sweep. sopxo_ctrl now holds CLK low until READY, which rises 2048 CLK_RAW rising edges after ON (52.5 us): at sf_cold, the least R_N of the corner crossings, the time constant 2 Lm / (R_N - R_S) is 60 us with R_S 60 ohm (R_N 246 ohm, rn on the extracted core, signoff/sopxo_crossings.toml), so the amplitude doubles in about 41 us, so it passes from the dead band's top at 100 mV to the clean 200 mV before READY. The count comes from that estimate, and no run builds the crystal up from rest to READY.
     - ``make square`` (doc/square.md, amplitude sweep, not in CI); rows ready_edges, ready_first_high and ready_runts (ready bench, counter set four edges short of its count, every corner); the logic bench's count checks.
   * - R2
     - The tail is still at the edge of saturation, -33 to +3 mV of V_DS over V_DSAT at rest and down to -51 mV at a crossing, so the cover asked in finding C4 fails, and a larger tap (27 of 160 kohm) broke sf_cold.
     - low
     - The notes on xrcm and the tail were corrected and the tap kept. The common-mode term that C4 was about is budgeted as the phase term instead.
     - Row buffer_skew at -10, 0 and +10 degrees (extracted buffer, every corner).
   * - R3
     - The aligner note said that IN rests low and INB high with the crystal at rest, but the end state of the start-up run depends on the corner, so CLK's level at rest is not defined, although it stays still.
     - low
     - The note was corrected. CLK's level at rest is to be stated as undefined.
     - Row quiet_start (no edge at rest). The level itself is not printed.
   * - R4
     - The buffer draws 17.3 uW at tt (square bench) against its 10 uW budget line, and 68.7 uW is the total on the osc bench at tt, R_S 60 ohm.
     - low
     - The buffer's line is exceeded by about 8 uW, taken from the margin, because the four-unit tail and the 12.6 um drivers carry its mismatch budget. The total stays under the plan's 90 uW and the specification's 180 uW.
     - Row power (osc tt).
   * - R5
     - ``make sweep`` failed on the new NCM port of sopxo_bias, and the README and the crossing record still described the duty pump, 240 kohm and 154 ohm.
     - low
     - The sweep's call of sopxo_bias has NCM, and the README and doc/crossings.md were regenerated from the present netlists.
     - ``make sweep`` and ``make crossings`` (not in CI).
   * - R6
     - The buffer keeps no negative-feedback loop, so the locked row stability_buffer can never get a figure and blocks a release.
     - low
     - No substitute figure is printed. The row stood in signoff/pending with the reason of finding B5 until the locked limits dropped it, for the same reason.
     - The locked limits (no stability_buffer row).
   * - T1
     - The trim step is Cm / 2 x dC / C^2 on the series-form load that the crystal sees, 3.4 pF at tt rather than the 4 pF of C0 + C1 C2 / (C1 + C2). An LSB of 50 fF gives 3.7 ppm at the middle code and about 6.5 ppm at the lowest code (rn bench, tt, schematic), over the 4 ppm row.
     - high
     - LSB of 25 fF (one 3.385 um cap_mim_m3_1 unit), 63 units and a fixed 4.18 pF part a pin, so that each pin spans about 4.2 to 5.8 pF with 5 pF at the middle code. The trim bench on the extracted bank gives 119.41 ppm of range and steps of 1.17 to 3.61 ppm at tt (largest at code 31), and 107.06 ppm with steps of 1.06 to 2.78 ppm at ss_cold (CI run of 76fc8b9).
     - Rows trim_step and trim_monotonic (trim tt) and trim_range (trim, every corner); the planted fault tests/faults/bank_bits_crossed.patch, which trim_monotonic catches.
   * - T5
     - The sf_cold crossing has the least R_N, 250 ohm extracted at the middle code. With 2 pF more a pin the schematic gives 213 ohm, about 197 ohm extracted, before the switches' loss, so rn_board and rn_trim_top are thin there.
     - medium
     - Both rows also run in signoff/sopxo_crossings.toml. Each switch is 0.42 um of nfet_01v8 a unit, which adds under 4 ohm a pin of series loss with the whole bank on. On the extracted bank at sf_cold, 0.6 V, R_N is 199.27 ohm with 2 pF a pin at the middle code and 229.07 ohm at the top code (rn and trim in signoff/sopxo_crossings.toml, CI run of 76fc8b9), so the amplifier's current was not raised.
     - Rows rn_board and rn_trim_top in signoff/sopxo.toml, crossing_rn_board and crossing_rn_trim_top in signoff/sopxo_crossings.toml.
   * - T6
     - trim_range is judged in small signal with no board, its most favourable case. The trim bench with 2 pF a pin gives 65.2 ppm at tt and 61.5 ppm at ss_cold (review run, schematic bank), and the running oscillator at tt, 0.6 V, 1.8 V, R_S 60 ohm moves only from +100.7 ppm at code 0 to +51.5 ppm at code 63 (osc, extracted core and bank, CI run of 76fc8b9), 49.2 ppm, against the plan's 60 to 70 ppm. With a board and the running compression, about 25 to 30 ppm would remain (hand estimate), too little for a crystal of +-20 ppm and the board's spread.
     - high
     - Open. The small-signal row stays as specified, and the running range at the code ends is printed beside it. A wider bank (a seventh bit with a smaller fixed part) must be sized together with R_N at the top code (finding T7). It stands in signoff/pending.
     - Rows clk_trim_* and drive_level_trim (osc tt at codes 0 and 63, freq_ppm printed); no row holds the running range yet.
   * - T7
     - R_N at the top code with 2 pF a pin is held by no row and sits at the limit: 179.7 ohm at ff_high_passives and 182.9 ohm at sf_cold (rn, review run, schematic bank), against 205.3 and 201.8 ohm at the middle code with the same board. A crystal cut for a larger load, pulled with the top code and board capacitors, meets it in use.
     - medium
     - Open. The fix is about 15 % more amplifier current (mirror 12:1 to 14:1, about 8 uW more, inside the 90 uW budget), rechecked against rn_0v8 at ff_hot. The datasheet states that 2 pF a pin of board at the top code is at the edge of the R_N row. It stands in signoff/pending.
     - No row yet.
   * - T8
     - Each bit has one switch and one holder whatever its width, so an off plate's residue does not scale with the bit. Bit 0 is worth 20.4 fF and bit 5 784.9 fF (38.5 units rather than 32), so the carries into the upper bits step by about 1.6 units, and the largest steps are there (3.29 ppm at code 15 at tt and 3.88 ppm at code 31 at ff_hot, schematic bank). The bank's note that it was monotonic whatever its parasitics was wrong.
     - medium
     - The note was corrected. The extracted bank gives 3.61 ppm at code 31 at tt, under the 4 ppm row, and 4.27 ppm at code 31 at ff_hot, where no row judges the step (trim, CI run of 76fc8b9). Thermometer-coded upper bits (seven groups of 8 units) would bring the worst carry to about 1.4 units and were not built.
     - Row trim_step (trim tt); the largest step at ss_cold and ff_hot is printed by the same bench.
   * - T9
     - The osc bench preloads the crystal at a running current from a table made before the bank, so drive_uw and freq_ppm follow the preload rather than the oscillator. drive_uw matches R_S times the preload's mean square current within 2 %, and at code 0 growth_ohm is -25.8 ohm (osc tt, R_S 60 ohm, extracted, CI run of 76fc8b9), so the preload is about 11 % above that code's running current.
     - medium
     - Not changed. drive_level has a margin of 7 against its 100 uW (13 uW at R_S 60 ohm), more than the preload's error, and growth_ohm is printed beside both figures in the same run. A bench that finds each case's running current would remove the error.
     - Row drive_level with growth_ohm in the same osc records.
   * - T10
     - Changing TRIM while running steps both pins. Closing bit 5 (code 31 to 32) moves both pins by about 80 mV. XO recovers within nanoseconds, but XI recovers through Rf over about 2.7 us and leaves up to 80 mV between the buffer's inputs (about 4 points of duty at 0.6 V). A plate just opened recharges through its holder in 60 to 200 us at ss_cold, not the 10 us the bank's note claimed.
     - medium
     - The bank's note was corrected, and the README and datasheet state that the code is static and set before the oscillator starts. No bench changes TRIM while running.
     - Not covered by a run.
   * - T11
     - At 0.8 V with R_S 10 ohm and code 0, XI swings from -0.28 to 1.12 V, and the off plates on XI swing from -0.25 to 1.13 V around 0.44 V, so the switches' drains and the holders' drains to their well conduct by up to 0.25 and 0.33 V at the peaks. The README said no junction conducts. The architecture lists VDDIO as a port of the bank, which the built bank does not need.
     - low
     - The text was corrected. The loss is about 0.2 uW a holder, a few ohm of series loss at R_S 10 ohm, and is inside the osc and sustain rows, which run at the middle code. A plate bias that keeps every junction reverse-biased at 0.8 V would need a level near VDDIO / 2 and was not built.
     - Rows sustain and clk_cycles at 0.8 V (middle code); not run at the code ends at 0.8 V.
   * - T2
     - The kit's clock gate (dlclkp) takes its enable only while its clock is low and has no reset. With CLK_RAW resting high, which its level at rest allows, CLK is unknown with EN low, and an EN fall while CLK_RAW is stuck high waits for an edge that never comes and leaves the core on.
     - high
     - PD resets the shifter's latch (xrs pulls O low), so CLK_RAW is low whenever PD is high and the gate takes 0 with no clock running. PD rises at a falling edge of CLK_RAW once the gate has closed, or when ON_HOLD falls 0.6 to 0.9 us after ON (guard_holdoff), whichever comes first.
     - Rows logic_failures and logic_unknown (scenarios reset and frozen of the logic bench); rows disable_last_high, disable_runts, disable_edges, disable_pd and off_current (disable bench with CLK_RAW running and frozen high, every corner, whole ctrl at transistor level).
   * - T3
     - EN is the only reset. A ramp of both rails with EN high, or a drop of the core rail with EN and VDDIO high, leaves the counter and READY at random, so READY can pass the build-up clock of finding R1.
     - high
     - sopxo_guard makes ON from EN, a core-present detector (an lvt nMOS gated by VDD against a weak pull-up from VDDIO) and a sense of the I/O rail (finding E2). ON is the ctrl's asynchronous reset. The specification's start-up runs with EN high.
     - Logic bench scenarios power_up_core_absent and dropout; rows guard_trip, guard_io_trip and guard_ramp_reset (signoff/sopxo_guard.toml); rows startup_amp, startup_buffer and quiet_start with EN high.
   * - T4
     - The whole ctrl at transistor level is about 900 transistors, several times the analog core, and in each of the 50 osc runs it would take CI far past its budget.
     - high
     - The osc and startup benches carry the ctrl's clock netlist (sopxo_ctrl_clock, 13 cells, 156 transistors: the two clock gates, the gate's enable and the READY flop held at 1 by .ic, the latch and the port buffers), written by sopxo.ctrlnet from the routed netlist. The whole ctrl runs in the enable, ready and disable benches, and the counter is proven in Icarus. The osc and sustain runs take steps of at most 200 ps with trtol 2 and device bypass, with the trapezoidal error taken out of the record's steps, the sustain runs leave the ctrl out, and the ctrl benches run with device bypass and short windows.
     - CI wall and CPU time printed by .ci/run and recorded in the README; one osc run timed on its own.
   * - E1
     - A runt on CLK at the disable. In the first RTL the on_seen latch took ON straight, so PD rose 0.35 to 0.77 ns after ON, while READY's clear reached the clock gate 0.9 to 1.6 ns after ON. With ON falling in the last half nanosecond before a CLK_RAW rise, the gate had latched READY high and PD then cut CLK_RAW's high phase: 2.9 ns of CLK high at tt and 1.6 ns at ff_hot against 12.9 and 13.3 ns (review runs, schematic with the flow's netlist).
     - high
     - The clock gate's enable is a copy of READY taken at each rising edge of CLK_RAW (gate_enable), so it never changes near an edge, and on_seen takes ON or that copy while CLK_RAW is low. PD can then rise only in a low phase that the gate entered closed, and CLK gives one more whole high phase after EN falls. ON_HOLD clears the copy at power-up and after a frozen disable.
     - Logic bench (switch_off and pulse checks against the reference model); rows disable_last_high, disable_runts and disable_edges (EN falling 250 ns into the run); ``make disable-phase`` (doc/disable_phase.md, EN falling 0.1 to 6 ns ahead of a rising edge at tt, ss_cold and ff_hot, not in CI); the flow's setup and hold rows, which include the gates' clock-gating checks.
   * - E2
     - The first core-present detector never reset the ctrl during a ramp. Its pull-up's gate was on VDD, so its drive was VDDIO less VDD, and with both rails ramping together the detector node never passed 0.15 V, so ON followed EN from about 0.5 V of VDDIO at tt. With the core rail from a regulator on VDDIO the same held. A register that powers up at 1 then stays there.
     - high
     - A sense of the I/O rail: a pMOS and an nMOS threshold in series across VDDIO, whose current a mirror (xdg) puts in series with the core detector's pull-down, against a pull-up of six pfet_01v8_lvt of L 15 um with their gates on VSS. ON is low from about 0.4 V of VDDIO until 1.0 to 1.3 V (DC sweep, schematic, corners and crossings) and stays low from 1.05 to 1.2 V in ramps of both rails together, of the core rail 0.2 V behind VDDIO, and of VDDIO under a present core rail (schematic). doc/failures.md keeps the first cut.
     - Rows guard_io_trip and guard_ramp_reset (signoff/sopxo_guard.toml, extracted guard); the logic bench's power-up scenarios. A ramp of the whole macro with its registers forced into a wrong state was not run.
   * - E3
     - The L 0.5 um pfet_01v8_hvt of the hold-repair cell dlygate4sd3_1 falls in a model bin (phighvt_model.46) whose parameters ngspice's check rejects at ss. The cell alone leaked 70 nA at ss_cold against 9.5 pA at tt, and every ss figure through READY's reset path came from that bin.
     - low
     - The flow may not use dlygate4sd3_1 or clkdlybuf4s50_1 and _2, the kit's cells with such a device.
     - The flow's netlist (build/flow), which holds none of them; the enable, ready and disable rows at ss_cold.
   * - L1
     - The mirror diode xmd is drawn in sopxo_bias with end dummies, apart from its copies (the amplifier's nMOS in sopxo_amp, the buffer's tail and load-bias units in sopxo_buffer), so a threshold gradient across the core adds to the mirror ratio. The architecture asks for the diode among its copies or in a common-centroid pair with a matched unit.
     - medium
     - Open. Moving the diode into the amplifier's row changes the ports of both blocks, so it waits for the drawn top level, where the blocks are placed side by side.
     - Not covered by a figure. The mirror ratio's corner spread is inside the rn rows, but its gradient term is not simulated.
   * - D1
     - The datasheet and README lagged the guard and ctrl. They listed neither EN nor READY, and their start-up and running-offset figures predated the guard and the trapezoidal correction.
     - medium
     - Rewritten from the CI run of 3ff5e12.
     - ``make datasheet``.
