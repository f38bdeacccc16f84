# Design failures

Each entry gives what failed, its cause and the fix.

## Plain self-biased inverter at 0.6 V

The reproduction of the published sweep (doc/sweep.md, schematic, tt) gave at most 198 ohm of R_N at 0.6 V, and that only at 5 mm of gate and 80 uA. Cause: the inverter biases itself at its trip point, where the nMOS runs about 0.2 V below its 0.60 V threshold, and its current follows the sum of both thresholds, which moves by a factor of 70 or more between ss_cold and ff_hot. Fix: split DC bias (doc/porting.md), with the nMOS current set by a mirror from VDDIO.

## Sweep widths beyond the model bins

The first sweep stopped with "could not find a valid modelname" at W of 2000 um. Cause: the kit's models are binned, and no bin covers a single device that wide. Fix: the sweep writes wide devices as parallel fingers of at most 50 um, as the product netlists do.

## CLK duty of the split-biased buffer

This buffer was replaced by the differential first stage described below. The buffer held the first stage's pMOS gate (BINP) with a charge pump. Its source is always on, and its sink of twice the reference current is switched by the buffer's own INB, so the pump output rests where the charge at the sink gates balances. The osc bench on the schematic gives 46.5 to 48.1 % at tt, but 39.96 % at ss_cold with 0.6 V core, 1.98 V I/O and R_S 60 ohm, and 38.8 % in one of the ten mismatch samples at tt. Cause: the loop balances charge at the sink gates rather than at CLK, so the skew that the IN/INB aligner leaves, about 2.8 ns at ss_cold, is outside the loop, and the pump's ratio devices of 0.42 by 0.5 um mismatch by about 9 % per sigma. Fix: not found yet. The rows clk_duty_low and clk_mc_duty_low stand in signoff/pending. Four other pumps were simulated on the osc bench (schematic) and failed as below, so the product keeps this one.

| Pump | Result | Cause |
|---|---|---|
| Sink switched from CLK through a core-domain inverter | 50 to 54 % at tt with mismatch, 25 to 33 % at ss_cold, 61 to 68 % at 0.8 V, 157 of 200 cycles at ss_cold, 0.8 V | the sensing inverter sees CLK from the 1.8 V domain, and its trip point moves with the core supply and corner |
| Pump run from VDDIO with a 1.8 V switch and W 8, L 2 um sinks | duty 36 to 80 % across corners, about 12 uA and 110 uW | the thick switch is slow at 0.6 V drive, and its current spends most of the power budget |
| Sinks of W 2, L 4 um with pMOS of W 8, L 1 um | 32 to 46 % | charge sharing on the long sink gates, 80 mV of ripple on the pump output |
| Wider sink-gate drivers | 45.7 % at tt, 35 % at ss_cold | faster sink edges moved the balance point further from CLK's duty |

The pump was dropped with the buffer.

## Buffer duty loop with no crystal signal

With the crystal at rest, the startup bench (schematic, tt) shows CLK toggling 73 times in the last 10 us and BINP swinging from 0.294 to 0.367 V. Cause: the pump, the inverter chain and the sink switch form a loop with an integrator and high gain, which relaxes at about 3.6 MHz when no clock holds it. Fix: the buffer that replaced it keeps no loop, and the startup bench counts no CLK edge in its last 10 us at any corner (row quiet_start).

## Plain self-biased inverter as the buffer's first stage

The specification's plain AC-coupled inverter, self-biased by a 1 Mohm res_high_po and fed from XI through 0.5 pF, was simulated alone with XI at its running amplitude (`make plain-stage`, schematic, 0.32 V about 0.3 V at 39 MHz through 1 kohm). At ss_cold its output swings only from 0.328 to 0.347 V and the next inverter sits at 0.566 V, so no clock passes. At tt the output swings from 0.251 to 0.475 V and the next inverter from 0.367 to 0.604 V, short of both rails. Cause: biased at its own trip point at 0.6 V, the stage idles in deep weak inversion at ss_cold, and its gain at 39 MHz is far below one. Fix: the first stage is a differential pair biased from the NBIAS mirror.

## First cuts of the differential first stage

Each cut was run on the osc bench (schematic) at tt, 0.6 V, 1.8 V and at ss_cold, 0.6 V, with both I/O supplies.

| Cut | Result | Cause | Fix |
|---|---|---|---|
| pMOS loads and their diode of W 4, L 1 um | no CLK at tt or ss_cold, both pair outputs low | the diode needed 0.55 V of V_SG at tt, which left its nMOS unit in triode at 0.05 V, so the loads carried less than half the tail | loads and diode of 3 x 10 um at L 0.35 um |
| units of W 1 um, loads of 30 um at L 0.5 um | no CLK at ss_cold, 0.6 V, 1.98 V | the pair outputs slewed at 36 mV/ns and reached only 0.5 V in half a period | units of W 2 um, loads at L 0.35 um |
| input pair of 20 um a side | 56.5 % at tt, 55 to 61 % at ss_cold | XO is not exactly antiphase to XI, so the common mode of BA and BB slews at each crossing, and the charge it moves through the tail node (about 2.6 uA with the large pair) adds to one output's edge and takes from the other's | input pair of 4 um a side |
| no aligner, drivers of W 2 um | no CLK at ss_cold, 0.6 V, 1.98 V, R_S 60 ohm | each set and reset of the shifter waited for the slow rising edge of the other chain, through its driver | drivers of W 3 um and the aligner |
| no aligner, drivers of W 3 um | 60.8 to 64.9 % at ss_cold, 0.6 V, 1.98 V, R_S 60 ohm | as above, with the two slow edges differing by 2 ns | the aligner |
| shifter pull-downs doubled to W 8 um | no CLK at ss_cold, 0.6 V, 1.98 V | the larger gates slowed IN and INB more than the pull-downs gained | pull-downs kept at W 4 um |

With the aligner the first driver to move flips IN and INB together, so each CLK edge follows the falling edge of one chain's first stage. The same runs then gave 50.8 to 51.1 % at tt, 51.0 to 52.7 % at ss_cold with 1.62 V and 53.4 to 56.3 % with 1.98 V, and 48.0 to 49.1 % at ff_hot, before the running-current table was regenerated.

## Pair buffer with a two-unit tail and small drivers

The first buffer that compared XI with XO met its rows at tt, but its review (doc/review_buffer.md) found duty falling outside 40 to 60 % in seven of nine mismatch seeds at sf_cold, 0.6 V, 1.98 V, R_S 60 ohm on the osc bench, a duty sigma of 1.6 ns at ss_cold, and 4.6 to 5.9 points of duty for 10 degrees of XO phase at ss_cold and sf_cold. Cause: the gates sat at NBIAS, so the tail sat at 52 to 73 mV and ran in triode, and each first-stage falling edge was driven by the small difference of tail and load. At ss_cold the drivers' pMOS of 2.1 um ran in weak inversion, where its threshold spread moved its rise time by about a third, and it held IN at 0.53 V against the aligner at sf_cold. Square runs of candidate sizes (the square bench's circuit at ss_cold, 0.6 V, 1.98 V, schematic, seeds 1 to 8, with candidate netlists that are not kept) then split the mismatch into its stages: the first stage gave at most 0.16 ns of high-time error, the drivers up to 1.8 ns and the shifter up to 1.4 ns.

| Cut | Result | Cause | Fix |
|---|---|---|---|
| gates raised 0.1 V above NBIAS by an ideal source | tail at 0.11 V at rest, 10 degrees of phase still 2.2 points at ss_cold and 5.4 at sf_cold | the side that holds the tail sits in triode at the next crossing, and its share depends on the common mode | more tail and drivers that do not wait on the first stage |
| ideal tail current source, gates as above | 2.0 points for 10 degrees at ss_cold | as above | as above |
| driver pMOS of 4.2 um with the gates as above, with and without loads of 60 um | duty sigma 5 to 8 points at ss_cold | the driver pMOS still ran in weak inversion and set the mismatch | wider driver pMOS |
| no aligner | 100 % duty at sf_cold, 0.6 V, 1.98 V | each set and reset waited for the other chain's slow edge | the aligner kept, at half its nMOS width |
| driver pMOS of 8.4 um, two-unit tail | sigma 3.3 points at ss_cold | the first stage charged the larger driver gate slowly | four-unit tail with two-unit loads |

The built buffer has the four-unit tail, loads of two units, drivers of 4 um nMOS and 12.6 um pMOS, and its gates at NCM, a tap 13.6 kohm up the reference resistor. doc/square.md gives its figures.

## Duty offset and mismatch on the oscillator after the revision

The revised buffer met its square-bench budget, but the osc bench at ss_cold, 0.6 V, 1.98 V, R_S 60 ohm (extracted, `signoff sim signoff/sopxo.toml osc --corner ss_cold`) gave 52.1 to 55.0 % without mismatch and 44.1 to 60.5 % over its 10 mismatch samples, which misses clk_mc_ss_duty_high by 0.5 points. None of the cuts below did better on the extracted netlists, so the row stays in signoff/pending with that figure. Probing the schematic osc run at the same condition showed why. BA - BB itself crosses at 50.9 %, but the common mode of BA and BB differs by 77 mV between the two crossings, against the 52 mV that 10 degrees of phase gives on sines, because XO clips. The tail falls to 0.07 V at the crossing of low common mode, B then falls 1.1 ns after its crossing against 0.3 ns for A, and the first stage alone adds 3 points. Over 10 seeds the shifter added 1.5 points of sigma, the drivers 0.8 and the first stage 0.45.

| Cut | Result (schematic osc or square bench at ss_cold, 0.6 V, 1.98 V) | Cause | Fix |
|---|---|---|---|
| tap raised to 20 or 27 of the 160 kohm | CLK 52.1 and 53.6 % on osc against 52.8 %, and sf_cold broke with 27 kohm | the first stage switches through the tail's triode drop, so a saturated tail does not remove the offset | tap kept at 13.6 kohm |
| shifter pull-downs of W 8 um, limiters of L 2 um | schematic osc sigma 1.7 points over 10 seeds against 2.2, but the extracted osc at ss_cold gave 27 of 200 cycles at 0.6 V, 1.62 V, R_S 60 ohm and 43.6 to 70.2 % over the mismatch samples | the larger pull-down gates and the drawn wiring on IN and INB slow the inputs, and the longer limiter slows the pull-up at 1.62 V | reverted to W 4 um and L 1 um |
| shifter pull-downs of W 8 um, limiters of L 1 um | extracted osc at ss_cold: 200 cycles everywhere, but 44.5 to 65.7 % over the mismatch samples, and 135 of 200 cycles in the sustain run at 0.6 V, 1.62 V, R_S 60 ohm | the larger pull-down gates slow IN and INB | reverted to W 4 um |
| loads of three units against a tail of four, or three against five, or four against six | 0 to 100 % over seeds with 4 against 3, sigma 4.0 and 7.5 points with the others, and 44.7 to 55.0 % for 10 degrees | with both outputs high at balance, each edge waits for the difference current to exceed a load, which the common mode and the slower drive move more | tail of four against loads of two kept |

## First cut of the model

The first model bench gave 436.0 ohm against 458.3 ohm from the transistors at tt (4.9 %, extracted). Cause: only elements that touch XI, XO or NG were queried, so the feedback resistor, which the extraction splits into five segments through inner nets, was missing, and RG was taken as its first 100 kohm segment. Fix: every resistor is queried and series segments are merged into one resistor between the nets where something else connects. That gave 463.6, 365.4 and 445.3 ohm at tt, ss_cold and ff_hot, 0.8 to 1.4 % high. A two-port .ac of the same circuit then showed the model's C1 and C2 short by 9 to 14 fF and its gm high by 0.6 %, with NG's share of the resistor chains' capacitance missing from the gate divider.

The second cut modelled Rf and RG as uniform RC lines with their body capacitance and the capacitance of their inner nets, which gave 0.3 to 0.6 % at the three corners. On the width sweep's schematic netlists it read up to 1.0 % high (W_p 50 um, ss_cold) and 4 % high at high current density in the narrow plain inverters. Causes: the kit's res_high_po puts half of its capacitance at each end rather than along a line, and the reported gm and gds are those of the intrinsic device, inside the diffusion resistances rsh times nrs and nrd (4.2 % of gm on a 0.5 um nMOS at 0.9 V). The schematic resistor also has no inner x0 level, so the first queries failed on it. Fix: each resistor is the ladder of its segments as the kit and the extraction draw it, gm and gds are degenerated by the diffusion resistances, and the resistor queries follow the cell's own levels. The model bench then gives 0.18 to 0.43 % on the extracted netlists, and the sweep agrees within 0.1 % (doc/model.md, doc/sweep.md).

## Model before the bank

With the load-trim bank added, the model bench at tt (extracted amp, bias, buffer and shifter, schematic caps and bank) gave 413.8 ohm against 453.1 ohm from the transistors, 8.7 %, and stopped with no error. Cause: every net other than the kept nodes counted as AC ground, so the 63 units on each pin counted whole as capacitance to ground (C1 of 6.19 pF at the pins against 5.45 pF), and the switches and holders, which touch no kept node, were never read. Fix: each plate is a node of the model with its switch's and holder's channel and capacitance, taken at codes 0 and 63, and a device whose drain alone is on a model node adds its gds as well as its capacitance. The model bench then gives 0.18 to 0.43 % for R_N and 0.07 to 0.11 % for the trim range at the three corners (doc/model.md).

## First cuts of the bank layout

The first drawing of sopxo_bank had bit 5 as a checkerboard of each 8 x 8 array, with the other bits in pairs about the centre. Magic's DRC gave 252 errors, and once those were cleared the trim bench on the extracted bank gave a step of 4.68 ppm at code 15 (tt), over the 4 ppm of trim_step.

| Cut | Result | Cause | Fix |
|---|---|---|---|
| plate via2 0.13 um from its capm | 252 DRC errors in Magic | Magic grows a via2 by 0.04 um before it checks the 0.1 um spacing to a capm | the plate reaches 0.45 um below the capm, with its via2 0.17 um clear |
| via pads of 0.26 um on the 0.23 um gate column | met1 notches of 0.045 um | the pads stood out of the column | gate joins drawn 0.26 um wide |
| bit 5 as a checkerboard, tracks under other bits' plates, buses 10 to 13 um above the switches | step of 4.68 ppm at code 15 (trim tt, extracted bank) | 41 fF of coupling between the plates of bits 4 and 5, mostly through the tracks, is grounded under bit 5's floating plate when bit 4 closes; bit 0's unit carried 2.9 fF of track to VSS and VDD, more a unit than the large bits | whole columns for bits 4 and 5 |
| columns ordered bit 5, 4, 5, middle, middle, 5, 4, 5 | 3.92 ppm at code 15 | bit 4 faced bit 5 across four column gaps | columns ordered bit 4, 5, 5, middle, middle, 5, 5, 4, each large bit's track under its own plates, the switches right under the buses and the small bits' slots under the middle columns |

The built bank gives 3.61 ppm at code 31 at tt. What is left of the carry error is mostly bit 4 at the arrays' edges with a 34 um bus, about 1.0 fF a unit against 0.73 fF for bit 5. An area row alone did not make a configuration that signoff would run ("no binding row is measured by a bench"), so signoff/sopxo_bank.toml also holds the bank's power at the middle code (benches/bank.sp) against the 1 uW of the power budget.

## Measured cycles inside the couplings' settling

The osc bench measured its 200 cycles after 20 settling cycles. At ss_cold the buffer couplings CCA and CCB still settle then, so the first measured cycles ran at a lower duty than the rest. The table gives the mean per-cycle duty over each fifth of the record (settling cycles included) at ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, from the osc records of two `signoff run signoff/sopxo.toml` runs on clean clones: release 1 (commit a9e196d, 221 cycles, no bank) and the first run with the drawn bank and 60 settling cycles (commit f82230f, 261 cycles). Sample numbers name different mismatch draws in the two runs, because ngspice draws each device's mismatch in netlist order and the bank's transistors now come ahead of the buffer's.

| Run | Case | Duty by fifths of the record (%) | duty_min to duty_max of the measured cycles (%) |
|---|---|---|---|
| a9e196d, settle 20 | no mismatch | 49.6, 54.8, 54.9, 54.9, 54.7 | 52.10 to 54.96 |
| a9e196d, settle 20 | sample 10 | 56.3, 60.3, 60.5, 60.5, 60.4 | 57.85 to 60.54 |
| a9e196d, settle 20 | sample 2 | 42.0, 47.9, 48.1, 47.9, 47.7 | 44.12 to 48.11 |
| f82230f, settle 60 | no mismatch | 49.7, 54.9, 55.0, 54.9, 54.8 | 54.67 to 55.01 |
| f82230f, settle 60 | sample 3 | 56.8, 61.6, 61.7, 61.6, 61.5 | 61.42 to 61.72 |
| f82230f, settle 60 | sample 1 | 44.6, 50.0, 50.1, 50.0, 49.9 | 49.80 to 50.16 |

Cause: the couplings settle by about the 45th cycle, so a 20-cycle settle put their transient into duty_min. Fix: the osc and sustain runs settle 60 cycles before they measure, and each run is 40 cycles longer. The rows' cycle counts did not change. The spread inside the measured cycles fell from about 3 to 6 points to under 0.4 points, so clk_mc_ss_duty_low no longer reads a transient, while the miss of clk_mc_ss_duty_high is a steady-state figure (61.72 % in sample 3, and 60.05 % in sample 6).

## Power-down state of the buffer

The first power-down cut held the buffer's first-stage outputs (B low, A high), so that IN rests low, INB high and the shifter's latch resets, and left the buffer on VDD. With PD high the core drew 3.3 uA from VDD at ff_hot (operating point, schematic, crystal at rest) against 1 uA for both supplies. Cause: with the well on VDD every off pfet_01v8_lvt leaks about 45 nA/um at 70 C and V_DS of 0.6 V, and in any rest state of the buffer one side's loads (60 um) and one driver (12.6 um) see the whole supply. No rest state leaves fewer than 73 um of them across the supply, and one with both sides high makes the aligner fight the drivers.

| Cut | Result | Cause | Fix |
|---|---|---|---|
| state held, buffer on VDD | 3.3 uA from VDD at ff_hot | lvt pMOS leakage of 73 um | a supply switch |
| nfet_01v8 supply switch xhead (W 20 um, gate PDB) from VDD to an inner rail | 0.4 nA off; buffer_skew -0.527 ns at ss_cold, 0.6 V, -10 degrees (extracted buffer) against 0.5 ns | 160 ohm and 3.5 mV of drop at ss_cold, and the extracted buffer moves about 10 ps per mV of its supply; a switch with no drop still gave -0.495 ns | no series element |
| n-well switched from VDD to VDDIO by PD, sources on VDD, state held | 0 to 60 nA from VDD, 0 to 134 nA from VDDIO (operating point, corners and crossings, schematic); duty on the osc bench within 0.2 points of the design without PD | 1 to 1.4 V of reverse body bias raises the lvt threshold by about 0.2 V | kept |

## Core-present detector without a sense of the I/O rail

The first sopxo_guard pulled its detector node up through a long pfet_01v8 whose gate was VDD, to weaken it once the core rail is up. In a ramp of both rails together the lvt pull-down always won, the node never passed 0.15 V, and ON followed EN from about 0.5 V of VDDIO (tt), so the ctrl's registers were never reset while they could act on it (finding E2 of the design review). Cause: the pull-up's drive was VDDIO less VDD, which is small all through such a ramp, and nothing held ON low while VDDIO was too low for the registers' resets to work. Fix: the pull-up is six pfet_01v8_lvt of L 15 um with their gates on VSS, and the pull-down needs a second device whose gate copies the current of a pMOS and an nMOS threshold in series across VDDIO. ON then stays low from about 0.4 V of VDDIO until 1.0 to 1.3 V over the corners and crossings, in a DC sweep and in ramps of both rails together, of the core rail following VDDIO 0.2 V behind, and of VDDIO alone under a present core rail. The threshold stack stays on with EN low, because its large mirror gate charges slowly, and a stack switched by EN would delay every enable by several microseconds.

## Clock tree on CLK_RAW

The flow's clock tree put three clkbuf_4 on CLK_RAW to reach the two clock gates and the latch. With it the osc bench drew 78.7 uW at tt, R_S 60 ohm (schematic, 100 ps step) against 68.1 uW before the ctrl, and the ctrl's clock path added 0.35 points of duty. Cause: every buffer on CLK_RAW switches at 39 MHz once READY is up. Fix: the tree is built for the gated counter clock only, and CLK_RAW reaches its sinks without a buffer.
