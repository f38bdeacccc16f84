# Review of the XI/XO squaring buffer and the 7.5 uA reference

This review covers two changes to the plan. The first is the squaring buffer that compares XI with XO in an nfet_01v8_lvt pair, with one driver and a cross-coupled aligner per side, feeding the level shifter. The second is the reference resistor cut from 240 to 160 kohm. The netlists reviewed are those of the commit that introduced the buffer, and the later drawing commit leaves them unchanged. The sections "Amplifier and its bias", "Squaring buffer", "Budgets" and "Start-up and stability" of the architecture were read against them, the headroom, common mode and drive margins were worked out by hand calculation, and the cases that settled a point were simulated on the schematic netlists with the same kit header as the project's sweep scripts.

The runs were short and are not part of CI:

- .op with the crystal at rest at the three corners and the crossings below, at several supply pairs.
- The rn and stability benches at the corners and crossings.
- The osc bench (200 cycles, crystal preloaded from the running-current table of the reviewed commit, which the regenerated table moves by less than 2 %) at 11 conditions, and with mismatch (MC_MM_SWITCH=1, up to 11 ngspice seeds) at tt, ss_cold and sf_cold.
- The start-up run (10 us ramp of both supplies, crystal at rest, 30 us) at tt, ss_cold, ff_hot and fast devices with high passives.
- Square runs of sopxo_bias, sopxo_caps, sopxo_buffer and sopxo_shifter into a clkbuf_4, with XI and XO driven by sine sources of 0.3 V amplitude through 50 ohm onto 5 pF, and XO lagging the inverse of XI by a set phase. Duty is read over the last 15 of 30 cycles. The sources are ideal, so these runs serve the review only.
- The shifter alone, with IN and INB pulses of reduced high level through 3 kohm with 3 ns edges.

The mismatch seeds do not correspond to the sample numbers of the sign-off runs. Duty changes are given in percentage points.

## Corners and crossings

| Name | Process | Passives | Temperature (C) |
|---|---|---|---|
| tt | tt | typical | 27 |
| ss_cold | ss | high | 0 |
| ff_hot | ff | low | 70 |
| sf_cold | sf (nfet_01v8_lvt threshold 27 mV lower, pfet_01v8_lvt 149 mV higher in magnitude) | typical | 0 |
| sf_cold, high passives | sf | high | 0 |
| fs_cold | fs (nMOS slow, pMOS fast) | high | 0 |
| fast devices, high passives | ff | high | 70 |
| slow devices, low passives | ss | low | 0 |

## Hand calculation

The pair's gates sit at NBIAS, the gate voltage of the reference diode, while each side runs at half the diode's current density. In weak inversion its V_GS is therefore only n U_T ln 2 below NBIAS, and TAIL cannot rise far above ground, where the tail needs about 4 U_T (100 mV) to saturate. The tail then carries far less than its two units, and the first-stage falling edge is driven by the tail current less the load current, a fraction of a unit. With XO lagging the inverse of XI by phi, the common mode at the two crossings of XI - XO is plus and minus a sin(phi/2), or 26 mV for 0.3 V and 10 degrees. A tail that does not hold its current lets that common mode change the fall rate of A at one crossing and of B at the other, so the symmetry argument of the plan no longer holds. The runs below confirm both points.

## Findings

| No. | Severity | Failing case | Suggested fix | How to cover it |
|---|---|---|---|---|
| C1 | high | sf_cold, 0.6 V core, 1.98 V I/O, R_S 60 ohm, osc bench with mismatch: seven of nine seeds fall outside 40 to 60 % (26.9 % in seed 3, 70.9 % in seed 7). With high passives at the same crossing, seeds 2, 3 and 8 lose 8, 6 and 2 of 200 CLK cycles and duty falls to 5.0 %. Without mismatch the crossing gives 56.6 to 58.8 % (55.97 to 59.67 % with high passives). IN peaks at 0.53 to 0.54 V, because the driver pMOS (W 2.1 um, L 0.35 um, about 0.55 V of V_SG, slow pMOS, 0 C) charges IN at about 0.05 V/ns against the aligner. The shifter alone needs an IN high level of 0.50 to 0.515 V at sf_cold, 0.55 to 0.57 V at ss_cold and 0.58 to 0.60 V at fs_cold (1.98 V, 3 ns edges), so in seed 2 OB falls only to 0.93 V in the first cycles of the window. | Size the driver pMOS so that IN and INB reach VDD within a quarter period at slow pMOS, 0 C and 0.6 V, with the aligner too weak to hold them back. Give the shifter's pull-downs their margin at 0.5 V of gate rather than at a full 0.6 V. | Osc bench with 10 mismatch samples at sf_cold, 0.6 V, 1.98 V, R_S 60 ohm, run with the crossings and recorded. Shifter run with the input high level at VDD less 50 mV at ss_cold and fs_cold. |
| C2 | high | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, osc bench with mismatch, seeds 1 to 11: seed 3 gives 35.8 to 39.3 % and seed 7 gives 60.4 to 62.6 %. The duty sigma is 6.2 points (1.6 ns) against the 0.5 ns of the budget. At tt it is 1.26 points (0.32 ns) against 0.15 ns, although all ten tt seeds hold 48.5 to 53.4 %. Square runs at ss_cold with one device group of chain A made 25 % wider move duty by -12.8 points for the load, +7.0 for the driver pMOS, -4.1 for the shifter's limiter, +3.0 for the aligner pMOS and +2.9 for the input pair. At tt the load gives -3.8. The load's mismatch acts as a slew error, not as the 5 mV input offset that the netlist note assumes, because each first-stage falling edge is driven by the small difference of C4. | Give the tail twice the load current with the tail saturated, so that each first-stage edge is driven by a whole unit, then size loads, drivers and aligner from the threshold coefficients for the ss_cold sigma. Four tail units instead of two halve the load's effect (-5.9 points for +25 %), which shows the direction but is not enough alone. | Rows clk_mc_ss_duty_low and clk_mc_ss_duty_high (ss_cold, 10 samples) already stand, and with this spread they are likely to fail. A 30-sample square run at ss_cold reads the sigma. |
| C3 | high | Square run at ss_cold, 0.6 V, 1.98 V, no mismatch: duty is 50.2 % with XO exactly opposite XI, 55.1 % with XO lagging by 10 degrees, 58.4 % at 20 degrees and 45.4 % at -10 degrees. At sf_cold with high passives 10 degrees moves it from 48.1 to 58.4 %, at tt from 50.2 to 51.9 %. The osc bench shows XO lagging the inverse of XI by 10 degrees with R_S 60 ohm and by 1.8 degrees with 10 ohm, and gives 53.4 to 56.3 % at ss_cold against 50.8 to 51.1 % at tt. Separate slicers on XI and XO would lose 2.8 points for 10 degrees, so at the slow corners the pair does worse than the separate stages it was meant to improve on. Between the two crossings the fall of A and B differs by 0.6 ns, and the slow drivers add up to 1 ns more on the chain with the slower input. | Make the first stage reject common mode (saturated tail, loads at half the tail) and make the drivers' delay independent of their input slew. With an ideal 13 uA tail in a review run the 10-degree term drops from 4.9 to 2.5 points, so the drivers must change too. What remains is budgeted against the 0.7 ns symmetry line. | Give the buffer bench a phase parameter and run buffer_skew at 0, +10 and -10 degrees at ss_cold and sf_cold. As it stands the bench drives XI and XO exactly in antiphase and cannot see this term. |
| C4 | medium | .op with the crystal at rest: TAIL sits at 52 to 73 mV against 95 to 149 mV of V_DSAT of the tail devices at every corner and crossing, so the tail is in triode. At tt it carries 8.62 uA where two units of the 7.34 uA reference (14.7 uA) were meant, and at ss_cold, 1.98 V 8.73 uA against 15.1 uA. The tail carries only 1.18 (ff_hot, 0.8 V, 1.98 V) to 1.45 (sf_cold, high passives) times the current of one load, so A and B idle with the loads in triode (0.47 V of 0.6 V at tt). | Hold BA and BB at least 0.1 V above NBIAS, from a diode of the L 0.5 um family at several times the pair's current density. A long lvt diode does not serve, because its threshold is lower (W 0.42 um, L 8 um at about 2 uA sits at 0.596 V against NBIAS at 0.666 V at ss_cold). | An .op figure of the tail's V_DS less its V_DSAT, at least 30 mV at every corner and crossing. |
| C5 | medium | Square run at ss_cold, 0.6 V, 1.98 V, XO in antiphase: IN crosses mid-rail 4.0 ns after A falls with the aligner and 2.9 ns without it, and INB 4.4 ns against 3.8 ns after B rises. The aligner holds back the driver that moves first rather than pulling the other output over, and IN and INB ramp for 6 to 10 ns at ss_cold and sf_cold, which leaves IN at 0.53 V in C1. Its pMOS (W 0.7 um, L 0.35 um) has the largest threshold sigma of the chain, 28 mV by the kit's coefficient, and 25 % more width on one side moves duty by 3 points at ss_cold. Removing it is no fix by itself, since the 10-degree case then gives 63.4 %. | Correct the netlist note, size the aligner pMOS to at least the area of the driver pMOS, and keep the aligner weaker than the drivers at slow pMOS and 0 C, settled together with C1 and C3. | Square runs at ss_cold and sf_cold with and without the aligner, reading the mid-rail delay of IN and INB after A and B. |
| C6 | low | The netlist note says that 30 um keeps PB above 0.15 V at ss_cold. The .op gives 0.145 V at ss_cold, 0.6 V, 1.98 V and 0.105 V at sf_cold with high passives, 0.6 V, 1.98 V, where the load-bias unit carries 6.14 uA against a 7.66 uA reference. The loads then fall 20 % below the reference where the pMOS is slow, which widens the tail-to-load spread of C4. | Widen the pMOS diode and the loads by the same factor (for example to 60 um) and correct the note. | An .op figure of PB less the V_DSAT of the unit, every corner and crossing. |
| C7 | low | The record "R_N at corner crossings" still gives 154 ohm for fast devices with high passives at 70 C and 1.62 V, where the schematic now gives 301 ohm at 0.6 V and 310 ohm at 0.8 V. The pending list still holds that crossing and the duty-pump rows (false clock, BINP settling, pump stability), and the overview's "Chosen sizes" still names 240 kohm. | Regenerate the crossing record, remove or rewrite the rows that name the pump, and state how stability_buffer is met now that the buffer holds no loop. | make crossings, and the pending list read against the netlists. |

## Checked and found sound

- R_N with the 160 kohm reference (rn bench, 0.6 V unless stated) is 448 ohm at tt, 344 ohm at ss_cold and 449 ohm at ff_hot, 407 ohm at ff_hot with 1.62 V, 301 ohm for fast devices with high passives at 1.62 V, 372 ohm for slow devices with low passives at 1.98 V, 274 ohm at sf_cold with high passives and 1.98 V, and 412 ohm at tt, 0.5 V. The 200 ohm target of the least-current crossing holds with 50 % margin. At sf_cold with 1.98 V, XO sits at 94 mV and the amplifier nMOS carries 75 of its 92 uA, yet R_N stays at 274 ohm.
- The amplifier's bias loop keeps 101 degrees of phase margin at tt, 111 degrees for slow devices with low passives at 1.98 V, 110 degrees for fast devices with high passives at 1.62 V and 117 degrees at sf_cold.
- Power at tt, 0.6 V, 1.8 V, R_S 60 ohm is 62.9 uW, under the plan's 90 uW and the 180 uW limit. The buffer draws about 18 uA from VDD at tt (10.9 uW), at its 10 uW line.
- The growth at the preload lies between -7 and +1 ohm at the specification's corners (+4 ohm at fs_cold), so the duty figures were read near the running amplitude. At sf_cold the preload sits above the running level (-18 ohm), which favours the buffer.
- Without mismatch every specification corner that was run gives 200 cycles within 40 to 60 %. The figures are 50.8 to 51.1 % at tt, 51.9 to 56.3 % at ss_cold with 0.6 V (1.62 and 1.98 V at 60 ohm, 1.98 V at 10 ohm), 51.1 to 51.6 % at ss_cold with 0.8 V and 1.98 V, and 46.9 to 49.1 % at ff_hot (0.6 V with 1.62 V, 0.8 V with 1.98 V). fs_cold gives 50.9 to 51.9 %.
- After the 10 us ramp, BA and BB are within 10 % of their bias as the ramp ends at tt, ss_cold, ff_hot and for fast devices with high passives, and NBIAS, PB and TAIL settle with the ramp. No CLK edge follows the ramp at tt, ss_cold and ff_hot. For fast devices with high passives IN and INB flip once at about 10.5 us and then stay.
- With the crystal at rest the aligner resolves to IN low and INB high, and no loop of the buffer runs. Square runs at tt with 2, 5, 10 and 20 mV per pin give no CLK edge, and at 50 mV CLK runs at 50.0 %, so build-up shows neither a false clock nor runt pulses.
- Removing both 0.5 pF couplings raises R_N by 3.7 ohm at tt, 3.4 ohm at ss_cold and 2.9 ohm at ff_hot, so the buffer's load on XI and XO is small.
- With a full 0.6 V input the shifter flips at fs_cold and 1.98 V in ten mismatch seeds.
