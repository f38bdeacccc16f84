# Review of the revised squaring buffer

The revised buffer biases the gates of its nfet_01v8_lvt pair from NCM, a tap 13.6 um up the 160 um reference resistor of sopxo_bias, so that NCM sits 86 to 126 mV above NBIAS. The tail is four units, each load two units (60 um a side), the driver pMOS 12.6 um, the driver nMOS 4 um and the aligner nMOS 0.5 um. The change is meant to answer findings C1 to C7 of "Review of the XI/XO squaring buffer and the 7.5 uA reference". The netlists reviewed are those of commit 99f7a67, whose device values are those of 70abcbf (the later commit edits comments and draws the buffer). The architecture's sections "Amplifier and its bias", "Squaring buffer", "Budgets" and "Start-up and stability" were read against them, with hand calculation and short schematic runs through the project's kit header. None of these runs is part of CI:

- .op with the crystal at rest at the ten conditions below, each at 0.6 and 0.8 V core and 1.62 and 1.98 V I/O (40 cases).
- The square bench at 17 conditions with XO at -10, 0 and +10 degrees, amplitude sweeps from 1 mV to 0.3 V per pin, 20 mismatch seeds at tt, ss_cold and sf_cold, and candidate netlists that are not kept.
- The osc bench (R_S 60 ohm) at tt and ss_cold, with mismatch at ss_cold (seeds 1 to 10), sf_cold (seeds 1 to 10) and sf_cold with high passives (seeds 2, 3 and 8), and four runs that probe TAIL, NCM and NBIAS at the crossings of XI and XO.
- The start-up run at 14 conditions, the rn bench at six conditions on this netlist and on that of 460d62f, and the buffer bench at the three corners of its configuration.

Extraction, `signoff run`, the stability bench, and mismatch at 0.8 V core were not run. The mismatch seeds do not correspond to the sample numbers of the sign-off runs, and duty changes are in percentage points.

| Condition | Process | Passives | Temperature (C) |
|---|---|---|---|
| tt | tt | typical | 27 |
| ss_cold | ss | high | 0 |
| ff_hot | ff | low | 70 |
| ss_low_passives | ss | low | 0 |
| ff_high_passives | ff | high | 70 |
| sf_cold, sf_hot | sf | typical | 0, 70 |
| fs_cold, fs_hot | fs | typical | 0, 70 |
| sf_cold, high passives | sf | high | 0 |

tt runs at 0.6 V core and 1.8 V I/O. Every other figure names its supplies.

## Findings

| No. | Severity | Failing case | Suggested fix | How to cover it |
|---|---|---|---|---|
| R1 | medium | Below a threshold amplitude CLK stops or runs far from 50 %. Square bench, XO in antiphase, amplitude per pin lowered: at sf_cold, 0.6 V, 1.98 V, CLK gives 30.8 % at 30 mV, stays high at 50, 75 and 100 mV, gives 86.9 % at 150 mV and 49.9 % from 200 mV. With high passives it stays high at 100 mV and gives 73.8 % at 150 mV. At ss_cold, 1.98 V it runs at 2 to 20 mV, stays high at 30 and 50 mV and gives 74.0 % at 75 mV and 41.8 % at 100 mV, and at 1.62 V it stays high up to 75 mV. tt stops at 5 and 10 mV, gives 59.7 % at 20 mV and is clean from 30 mV. The osc bench at sf_cold, 60 ohm runs XI at 0.33 V, only 1.6 times the threshold, and build-up passes through the dead band. The cause is a tail of twice one load's current. Once one side is pulled to the bottom it passes only its own load's two units, and the rest of the tail flows through the side that should be off. At sf_cold with 0.1 V per pin and 187 mV of difference, that side still carries 7.65 uA against 9.06 uA from its load, so A peaks at 0.35 V and IN never falls. The stage switches only when TAIL falls far enough for the triode tail to carry one load. | Give the first stage a load with a defined output level (for example diode-connected pMOS halves beside a cross-coupled pair, or resistors), or bring the tail nearer one load. In candidate runs a three-unit tail, or three-unit loads, moved the sf_cold threshold to 0.15 V with the 10-degree term at most 2.4 points, while the widening asked in C6 (diode 60 um, loads 120 um a side) and an aligner nMOS of L 1 um still failed at 0.15 V (32.9 and 69.9 %). The datasheet must give the least amplitude, because CLK is not valid below it during build-up. | A square amplitude sweep from 30 mV to 0.3 V per pin at ss_cold and sf_cold (typical and high passives), with a project row that CLK holds 40 to 60 % down to half the osc bench's running amplitude at the same condition. |
| R2 | low | The tail is still in triode, so C4's cover fails. At rest V_DS - V_DSAT of xt1 is -33 to +3.4 mV over the 40 .op cases. In the running osc it is +1.7 and -40.7 mV at the two crossings at ss_cold, 0.6 V, 1.98 V, +10.7 and -50.7 mV at ff_hot, 0.6 V, 1.62 V, and the tail carries 0.84 and 0.66 of the reference unit at the two crossings (ss_cold). The netlist note says that the tap lifts the tail out of triode. A saturated tail cannot be had with this structure, because the stage switches through the tail's triode drop (R1). With the tap raised to 27 of 160 um the margins became -5 to +67 mV at six conditions, but sf_cold, 0.6 V, 1.98 V gave 17.3 % at +10 degrees and 58.4 % at -10 degrees on the square bench. The duty cost is small today, and no row fails because of it. | Correct the notes on xrcm and the tail, keep the tap as it is while R1 stands, and replace C4's cover with the phase term, budgeted against the 0.7 ns symmetry line. | Square runs at ±10 degrees at every corner and crossing, at most 2 points of change (1.6 points today). |
| R3 | low | The aligner note says that the crystal at rest leaves IN low and INB high. Start-up runs (crystal at rest, 30 us) end with IN high and INB low at tt, ff_hot, ff_high_passives, tt at 0.8 V and ss_cold at 0.8 V, 1.98 V, with IN and INB equal (0.57 V at fs_cold, 0.50 V at fs_hot, 0.6 V, 1.98 V), with both at 0.054 V at ff_hot, 0.8 V, 1.62 V, and with IN at 0.39 to 0.43 V at ss_cold and ss_low_passives, 0.6 V, 1.98 V. The idle level of A and B is set only by the balance of the triode tail against the loads' output conductance and spans 0.14 V (sf_cold, 0.6 V, 1.98 V) to 0.74 V (fs_hot, 0.8 V, 1.62 V) in the .op. CLK stays still, but its level at rest is 0 or VDDIO by corner, and the symmetric .op leaves CLK between 0.65 and 1.32 V at several corners. | Correct the note and state in the datasheet that CLK's level with the crystal at rest is undefined. | Print the end levels of IN, INB and CLK in the start-up log. |
| R4 | low | Power over the buffer's 10 uW line. The square bench gives 28.8 uA from VDD at tt, 0.6 V (17.3 uW), 33.5 uA at tt, 0.8 V and 48.6 uA at ff_hot, 0.8 V, 1.98 V. The osc bench at tt, R_S 60 ohm gives 68.7 uW in total, against 62.9 uW in the earlier review, under the plan's 90 uW and the specification's 180 uW. | Move 8 uW from the margin line to the buffer line in the budget, or say why the line is exceeded. | Row power, and the buffer-current column of "Squaring buffer on sines". |
| R5 | low | scripts/sweep.py still calls sopxo_bias with six nodes, and ngspice stops with "Too few parameters for subcircuit type sopxo_bias" (the same call at tt), so `make sweep` fails. The README's diagram and its "Results" and "Chosen sizes" sections still describe the duty pump, BINN and BINP, 240 kohm and 154 ohm, and the record "R_N at corner crossings" still gives 154 ohm, so C7 is only partly answered. | Add NCM to the sweep's call, regenerate the crossing record and rewrite the README against the netlists. | `make sweep` and `make crossings` in a clean clone. |
| R6 | low | The buffer keeps no negative-feedback loop. The PB diode is one node, the aligner is a latch, and the pair and tail form no loop, so the pending note on stability_buffer is right. The locked row can never be met by a figure, and a release cannot be cut while it stands pending. | Take the row to the lock's owner with that reason, and print no substitute figure. | The pending list. |

## Earlier findings

| Finding | Status | Figure |
|---|---|---|
| C1 | answered | osc with mismatch at sf_cold, 0.6 V, 1.98 V, 60 ohm, seeds 1 to 10: 200 cycles, 45.5 to 55.6 %. With high passives, seeds 2, 3 and 8: 200 cycles, 45.0 to 55.8 %. IN and INB reach at least 0.608 V at 0.6 V core in every square run at 0.3 V per pin. |
| C2 | answered for the rows, sigma just over its line | osc with mismatch at ss_cold, 0.6 V, 1.98 V, 60 ohm, seeds 1 to 10: 46.4 to 56.0 %, sigma 2.21 points (0.57 ns, line 0.5 ns). Square, 20 seeds: 0.48 ns at ss_cold, 0.52 ns at sf_cold, 0.13 ns at tt (line 0.15 ns). |
| C3 | answered | Square at ±10 degrees, 17 conditions: 48.6 to 51.9 % (at ss_cold, 0.6 V, 1.98 V, -10 and +10 degrees give 51.3 and 49.5 %, against 45.4 and 55.1 % before). The buffer bench's skew at +10 degrees is at most 0.368 ns (ss_cold, 0.6 V, 1.62 V, and -0.368 ns at -10 degrees), within ±0.5 ns. |
| C4 | open | R2. |
| C5 | answered | The aligner pMOS is now 1/18 of the driver pMOS, so its 28 mV of threshold sigma no longer sets the chains. Its note on the rest state is wrong (R3). |
| C6 | open | .op at sf_cold, 0.6 V, 1.98 V: PB 0.100 V and V_DS - V_DSAT of xu -15.3 mV (-4.9 mV with high passives). The loads were widened, the diode was not, so PB did not move. Widening both does not cure R1. |
| C7 | partly | The pending list is rewritten. R5 lists what is left. |

## Checked and found sound

- The tap adds one resistor head (about 0.9 kohm) to the reference. The rn bench moves the reference current by -0.6 % and R_N by -1.5 to +1.4 ohm against 460d62f. The least-current crossing (ff_high_passives, 1.62 V) gives 299.5 ohm at 0.6 V and 308.5 ohm at 0.8 V, and tt gives 446.2 ohm.
- NCM carries no DC load. In the running osc NCM has 7.0 to 8.7 mV and NBIAS 6.2 to 7.2 mV peak to peak (ss_cold, sf_cold, ff_hot), and its effect is inside the osc duty figures.
- Start-up at 14 conditions (the three corners, the six crossings, sf_cold with high passives, and the 0.8 V and 1.98 V ends): buffer_settle_us is 0, amp_settle_us is at most 1.62 us (ff_high_passives), and CLK has no edge in the last 10 us. No loop of the buffer runs by itself.
- osc without mismatch: 50.9 to 51.1 % at tt, 50.7 to 53.0 % at ss_cold, 0.6 V, 1.98 V (53.4 to 56.3 % before).
- The drawn buffer (layout/draw.py at 99f7a67) has a bounding box of 31.85 by 82.34 um (2,623 um2) against 8,000 um2, and the drawn bias 2,736 um2.
