# sopxo

sopxo is a 39 MHz Pierce crystal-oscillator macro in SKY130 for a battery-powered sensor-node chip. Its amplifier runs from a core rail of 0.6 to 0.8 V, and its bias reference and CLK output from a 1.8 V I/O rail (1.62 to 1.98 V). The specification also sets R_N at 0.5 V and, as a stretch figure, at 0.45 V, both at typical only. The amplifier is a CMOS inverter with split DC bias, sized by the width sweep of the published method, and it shows at least 180 ohm of negative resistance at every corner. A squaring buffer that compares XI with XO, and a level shifter with a set-reset latch, turn the crystal sine into CLK. EN powers the macro up and down through sopxo_guard, and sopxo_ctrl (SystemVerilog, routed by the kit's OpenROAD flow) holds CLK low until READY rises.

```
              C1 5 pF              C2 5 pF       each 4.18 pF fixed (sopxo_caps) and 0 to 1.58 pF
               |                    |              switched in 25 fF steps (sopxo_bank, TRIM[5:0])
 crystal XI ---+---[ sopxo_amp ]---+--- XO crystal
               |   pMOS gate on XI  |
               |   nMOS gate on NG  |
               +--CG 1 pF-- NG      |
               |             \------[ sopxo_bias ]  Rf 500 kohm XI-XO, reference from VDDIO
               |                                     with its NCM tap, mirror diode (NBIAS),
               |                                     RG 1 Mohm holding NG
               +--CCA 0.5 pF-- BA --+
       XO -------CCB 0.5 pF-- BB --+--[ sopxo_buffer ]-- IN, INB --[ sopxo_shifter ]--> CLK
                                       pair BA against BB,      cross-coupled pMOS with
                                       two driver chains,       limiters, latch, CLK driver
                                       aligner                  (VDDIO domain)
```

The load capacitors C1 and C2 are each a fixed MIM part in sopxo_caps and a bank of 63 alike 25 fF MIM units in sopxo_bank, switched to VSS in binary-weighted groups by nfet_01v8 switches whose gates are the TRIM bits at VDDIO level. The middle code (TRIM = 100000) gives the specification's 5 pF on each pin, and the specification's rows run at that code. An off unit's plate is held near VDD by a weak pMOS, so its junctions stay reverse-biased over the pin's swing at 0.6 V. At 0.8 V with R_S 10 ohm the pin swings past both rails, and the junctions conduct at the peaks (finding T11 in doc/design_review.rst). The code is static: it is set before the oscillator starts, and a change while running steps both pins (finding T10). sopxo_caps (C1 and C2's fixed parts, CG and the buffer couplings) is not drawn. The top level sopxo (spice/sopxo.spice) adds estimated wire loads on the nets between blocks, because the top level is not drawn either. The other five blocks, the bank among them, are drawn by layout/draw.py and every row runs on their extracted netlists.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| XI, XO | core | analog | crystal pins, each with 5 pF to VSS |
| CLK | I/O | output | square clock at the crystal frequency, into a clkbuf_4 on the benches, held low until READY rises |
| EN | I/O | input | enable, active high, VDDIO-level logic; low powers the macro down and holds CLK and READY low |
| READY | I/O | output | VDDIO-level logic; rises once 2048 cycles of the squared crystal signal have been counted after EN rises, and falls at once when EN falls |
| VDD | core | supply | amplifier and squaring buffer, 0.6 to 0.8 V |
| VDDIO | I/O | supply | reference current, level shifter, guard, ctrl and CLK driver, 1.62 to 1.98 V |
| VSS | | ground | ground and the one substrate tie |
| TRIM0 to TRIM5 | I/O | input | load-trim code, binary, TRIM5 the most significant bit; 100000 gives 5 pF per pin |

## Results

The figures below come from the CI run of commit 3ff5e12 (.ci/run on a clean clone with an empty HOME), in which `signoff run signoff/sopxo.toml` simulated every row on the extracted netlists of sopxo_amp, sopxo_bias, sopxo_bank, sopxo_guard, sopxo_buffer and sopxo_shifter, with sopxo_caps, the ctrl's standard cells and the clkbuf_4 load from their SPICE netlists. Extraction is capacitance only. The enable, ready and disable benches carry the whole ctrl as the flow's routed netlist in the kit's transistor-level cells, and the osc and startup benches its clock path (finding T4 in doc/design_review.rst). The logic rows come from the ctrl's Icarus testbench, and the ctrl rows from the reports of `make flow`. The corners are the specification's: tt (27 C, VDDIO 1.8 V), ss_cold (0 C, res and cap high, VDDIO 1.62 V) and ff_hot (70 C, res and cap low, VDDIO 1.98 V), at 0.6 V core and the middle trim code unless the row says otherwise. The osc bench preloads the crystal at its running current for each corner, supply pair and crystal (doc/amplitude.md), settles 60 crystal cycles and measures the next 200. The verdict is SIGNOFF OPEN. Its one open row, clk_mc_ss_duty_high, is recorded as out of reach with three attempts and stands in signoff/pending with its best figure, together with the parts not built yet and findings T6 and T7 of doc/design_review.rst. doc/datasheet.md gives the least, typical and greatest figure of every row from the same run.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| rn_0v6 | at least 180 ohm | 348.8 ohm | ss_cold | met |
| rn_0v5 | at least 60 ohm | 406.5 ohm | tt, 0.5 V | met |
| rn_0v45 (stretch) | at least 60 ohm | 331.9 ohm | tt, 0.45 V | met |
| clk_typ_cycles | 200 cycles | 200 | tt, R_S 10 and 60 ohm | met |
| clk_typ_duty_low | at least 45 % | 50.51 % | tt, R_S 10 ohm | met |
| clk_typ_duty_high | at most 55 % | 51.82 % | tt, R_S 60 ohm | met |
| power | at most 180 uW | 80.5 uW | tt, R_S 60 ohm | met |
| clk_cycles | 200 cycles | 200 | every corner and supply end | met |
| clk_duty_low | at least 40 % | 46.77 % | ff_hot, 0.8 V, 1.62 V, R_S 60 ohm | met |
| clk_duty_high | at most 60 % | 55.40 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm | met |
| clk_mc_cycles | 200 cycles | 200 | tt, 10 mismatch samples | met |
| clk_mc_duty_low | at least 40 % | 49.55 % | tt, sample 7 | met |
| clk_mc_duty_high | at most 60 % | 53.36 % | tt, sample 6 | met |
| startup_amp | at most 20 us | 12.4 us | ss_cold | met |
| startup_buffer | at most 20 us | 4.56 us | ss_cold | met |
| stability_amp | at least 45 deg | 101.7 deg | tt | met |
| model_rn | at most 15 % | 0.42 % | ss_cold | met |
| rn_0v8 (project) | at least 180 ohm | 412.4 ohm | ss_cold, 0.8 V | met |
| rn_vddio (project) | at least 180 ohm | 348.8 ohm | ss_cold, VDDIO 1.62 V | met |
| sustain (project) | at least 0 ohm | 35.1 ohm | ff_hot, 0.8 V, 1.98 V, R_S 10 ohm | met |
| quiet_start (project) | at most 0 edges | 0 | every corner | met |
| clk_mc_ss_duty_low (project) | at least 40 % | 48.31 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, sample 8 | met |
| clk_mc_ss_duty_high (project) | at most 60 % | 60.63 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, sample 6 | missed, out of reach, pending |
| rn_board (project) | at least 180 ohm | 254.6 ohm | ss_cold, 2 pF a pin | met |
| drive_level (project) | at most 100 uW | 28.2 uW | ss_cold, 0.8 V, 1.98 V, R_S 60 ohm | met |
| rn_trim_top (project) | at least 180 ohm | 301.6 ohm | ss_cold, code 63 | met |
| trim_range (project) | at least 80 ppm | 106.9 ppm | ss_cold | met |
| trim_monotonic (project) | at least 0 ppm | 1.17 ppm | tt | met |
| trim_step (project) | at most 4 ppm | 3.60 ppm | tt, code 31 to 32 | met |
| clk_trim_cycles (project) | 200 cycles | 200 | tt, codes 0 and 63, R_S 10 and 60 ohm | met |
| clk_trim_duty_low (project) | at least 45 % | 50.20 % | tt, code 0, R_S 10 ohm | met |
| clk_trim_duty_high (project) | at most 55 % | 52.00 % | tt, code 63, R_S 60 ohm | met |
| drive_level_trim (project) | at most 100 uW | 13.0 uW | tt, code 63, R_S 60 ohm | met |
| enable_pd (project) | at most 100 ns | 7.08 ns | ss_cold | met |
| enable_settle (project) | at most 20 us | 10.4 us | ss_cold | met |
| enable_quiet (project) | at most 0 edges | 0 | every corner | met |
| enable_not_ready (project) | at most 0 us | 0 us | every corner | met |
| ready_edges (project) | 4 edges | 4 | every corner | met |
| ready_first_high (project) | at least 90 % | 100.05 % | ff_hot | met |
| ready_runts (project) | at most 0 pulses | 0 | every corner | met |
| disable_last_high (project) | at least 90 % | 99.99 % | tt, CLK_RAW frozen high | met |
| disable_edges (project) | at most 0 edges | 0 | every corner, CLK_RAW running and frozen high | met |
| disable_runts (project) | at most 0 pulses | 0 | every corner, CLK_RAW running and frozen high | met |
| disable_pd (project) | at most 2000 ns | 900.8 ns | ss_cold, CLK_RAW frozen high | met |
| off_current (project) | at most 1 uA | 0.487 uA | ff_hot, CLK_RAW frozen high | met |
| logic_failures (project) | at most 0 checks | 0 | Icarus, every scenario | met |
| logic_unknown (project) | at most 0 samples | 0 | Icarus, every scenario | met |
| ctrl_route_drc (project) | at most 0 violations | 0 | routed ctrl | met |
| ctrl_antenna (project) | at most 0 nets | 0 | routed ctrl | met |
| ctrl_open_nets (project) | at most 0 nets | 0 | routed ctrl | met |
| ctrl_setup_slow (project) | at least 0 ns | 3.28 ns | ss_100C_1v60 Liberty | met |
| ctrl_hold_slow (project) | at least 0 ns | 0.458 ns | ss_100C_1v60 Liberty | met |
| ctrl_setup_fast (project) | at least 0 ns | 4.41 ns | ff_n40C_1v95 Liberty | met |
| ctrl_hold_fast (project) | at least 0 ns | 0.147 ns | ff_n40C_1v95 Liberty | met |
| ctrl_area (project) | at most 2500 um2 | 2,191.6 um2 | routed ctrl | met |

At ss_cold with R_S 60 ohm the crystal's phase and XO's clipping leave the buffer's gates at different common modes at the two crossings of XI and XO, which puts about 3 points of duty into the first stage, and the chains' mismatch there is about twice that of the square bench. One of the ten mismatch samples at ss_cold exceeds 60 % (60.63 %, and 59.30 % in the next). ngspice draws each device's mismatch in netlist order, so a sample's draw changes whenever devices are added ahead of the buffer's. The specification's mismatch row at typical holds 49.6 to 53.4 %. doc/failures.md records the revisions that were tried, and doc/design_review.rst the open findings, among them the least amplitude of the squared signal during build-up, which READY's count of 2048 cycles is set to pass (finding R1).

### Frequency, load, drive level and trim

The rn bench prints the series-form load that the crystal's motional branch sees, load_pf, from the reactance across the pins with C0 included, and the trim bench runs every code in one ngspice run. The offsets are from the crystal's frequency at a 4 pF load, 39.000 MHz. In small signal (trim bench) they come from the reactance, and on the running oscillator (osc bench, freq_ppm) from the motional current's zero crossings over the 200 measured cycles, with the trapezoidal rule's lag at the bench's 200 ps step (about 190 ppm) taken out. The drive level is R_S times the mean square motional current over the same cycles. The rows are from the CI run of 3ff5e12, extracted core and bank, 0.6 V.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| load at the middle code | 3.437 pF | 3.932 pF | 3.046 pF | rn |
| load at the middle code, 2 pF of board a pin | 4.611 pF | 5.075 pF | 4.178 pF | rn |
| R_N, 2 pF of board a pin | 331.9 ohm | 254.6 ohm | 345.5 ohm | rn |
| offset at codes 0, 32 and 63 (small signal) | +233.1, +163.6, +113.9 ppm | +171.5, +108.7, +64.6 ppm | +285.9, +219.6, +169.3 ppm | trim |
| trim range (small signal) | 119.2 ppm | 106.9 ppm | 116.7 ppm | trim |
| least and largest step (small signal) | 1.17, 3.60 ppm | 1.06, 2.78 ppm | 1.13, 4.26 ppm | trim |
| R_N at the top code | 402.0 ohm | 301.6 ohm | 412.1 ohm | trim |
| running offset, middle code, 0.6 V, R_S 60 ohm (10 ohm) | +86.1 (+58.9) ppm | +62.9 (+41.7) ppm | +111.2 (+76.3) ppm | osc, corner VDDIO |
| drive level, middle code, 0.6 V, R_S 60 ohm (10 ohm) | 12.8 (3.5) uW | 13.6 (3.6) uW | 10.6 (3.3) uW | osc, corner VDDIO |

The running oscillator sits 29.1 to 111.2 ppm above the 4 pF-load frequency at the middle code over every corner, supply end and crystal, and the trim moves it by less than in small signal: at tt, 0.6 V, 1.8 V from +113.1 ppm at code 0 to +63.9 ppm at code 63 with R_S 60 ohm (49.2 ppm), and from +83.4 to +39.5 ppm with R_S 10 ohm (44.0 ppm). That is below the 60 to 70 ppm the plan expected, and with board capacitance it shrinks further (finding T6). The largest step at ff_hot, 4.26 ppm at code 31, is over the 4 ppm that trim_step holds at tt, where it is 3.60 ppm. The drive level is at most 28.2 uW (ss_cold, 0.8 V, R_S 60 ohm), and it is the preload's figure within a few percent, because the bench holds the amplitude near its preload (finding T9). The corner crossings (signoff/sopxo_crossings.toml) give 199.8 ohm with 2 pF a pin and 229.9 ohm at the top code, both at sf_cold, the least of every crossing. doc/plot_trim.png shows the offset against code at the three corners, the model's curve over the trim bench's points.

### Release 1

Release 1 is the specification as written, with the core drawn: commit a9e196d (tag release-1), which holds the locked limits without stability_buffer and records clk_mc_ss_duty_high as out of reach with its three attempts. `signoff run CONFIG --release` ran on a clean clone of it with an empty HOME and five cores, while other simulations shared the machine.

| Configuration | Verdict | Wall time |
|---|---|---|
| signoff/sopxo.toml | SIGNOFF OPEN: 21 of 22 rows met, both planted faults caught; clk_mc_ss_duty_high at 60.54 % (sample 10, ss_cold) is printed as unmet and recorded as out of reach | 1222 s |
| signoff/sopxo_amp.toml | SIGNOFF PASS | 6 s |
| signoff/sopxo_bias.toml | SIGNOFF PASS | 4 s |
| signoff/sopxo_buffer.toml | SIGNOFF PASS | 248 s |
| signoff/sopxo_shifter.toml | SIGNOFF PASS | 21 s |
| signoff/sopxo_crossings.toml | SIGNOFF PASS | 26 s |

No release bar failed, and each run exited 0. Release 1 is therefore not signed off as a whole, because the specification's top-level verdict is OPEN on the one out-of-reach row.

### R_N at each corner

From the rn bench (probe current between XI and XO at 39 MHz, C0 of 1.5 pF across them), extracted core and bank at the middle code, R_S excluded. The rows at 0.5 and 0.45 V hold at tt only, and their figures at ss_cold and ff_hot come from the rn runs of `make plots` (doc/plots.md) on the extracted netlists before the power-down devices were added. The rest is from the CI run of 3ff5e12.

| Core supply, I/O supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6 V, corner VDDIO | 446.2 ohm | 348.8 ohm | 431.7 ohm |
| 0.6 V, 1.62 V | 416.0 ohm | 348.8 ohm | 388.5 ohm |
| 0.6 V, 1.98 V | 469.7 ohm | 349.9 ohm | 431.7 ohm |
| 0.8 V, corner VDDIO | 462.7 ohm | 412.4 ohm | 437.1 ohm |
| 0.5 V, corner VDDIO | 406.5 ohm | 106.9 ohm | 425.2 ohm |
| 0.45 V, corner VDDIO | 331.9 ohm | -12.6 ohm | 417.5 ohm |

The corner crossings (signoff/sopxo_crossings.toml, in CI) give at least 247.6 ohm, at sf_cold and 0.6 V, and 280.3 ohm at 0.6 V (286.5 ohm at 0.8 V) for fast devices with high passives at 70 C and VDDIO 1.62 V. doc/crossings.md adds the whole oscillator at every crossing, both ends of both supplies and both crystals (`make crossings`, extracted, not in CI), which gave 200 cycles and 46.0 to 54.4 % everywhere. It was run before the bank was added and has not been run again.

### Model

sopxo.model computes R_N at 39 MHz from the operating point of the same netlist that the rn bench runs: both devices' gm, gds and capacitances, Rf and RG as the ladders of their poly segments, the diffusion resistances, the divider of CG and the nMOS gate, C1, C2, C_P and C0 (doc/model.md). Without gds, Rf and the device capacitances it is the specification's formula. The model bench (`signoff sim signoff/sopxo.toml model --corner tt`) prints the model's R_N, the rn bench's R_N on the same extracted netlist and their difference, and the model's estimates of the start-up time constant, the time from EN to READY, the running amplitude, the amplifier's noise at XO and the phase noise. The model also takes the load-trim bank's plates from the operating points at codes 0 and 63 and gives the load and frequency offset at every code, and the bench prints its trim range beside the trim bench's on the same netlist (within 0.06 to 0.10 %, extracted bank, at tt, ss_cold and ff_hot, doc/plot_trim.png). doc/datasheet.md holds the figures of every corner. The specification's formula on the same gm and capacitances reads 21 to 42 % high, because it leaves out the output conductance. The table is from the model bench in the CI run of commit 3ff5e12, on the extracted netlists.

| Corner | R_N, model (ohm) | R_N, transistors (ohm) | Error | start-up time constant, R_S 60 ohm (us, estimate) | phase noise at 1, 10, 100 kHz (dBc/Hz, estimate) |
|---|---|---|---|---|---|
| tt | 447.6 | 446.2 | 0.31 % | 28.7 | -131.4, -146.4, -154.0 |
| ss_cold | 350.3 | 348.8 | 0.42 % | 38.3 | -134.0, -148.8, -156.2 |
| ff_hot | 432.5 | 431.7 | 0.18 % | 29.8 | -127.6, -144.7, -152.5 |

The planted faults are tests/faults/gate_coupling_from_xo.patch and tests/faults/load_cap_decimal.patch (circuit slips, caught by rn_0v6, the second one also moving the model's R_N to under a quarter), tests/faults/bank_bits_crossed.patch (the trim lines of bits 2 and 3 crossed in the bank's layout and netlist alike, so LVS matches and trim_monotonic catches it) and tests/faults/amp_nmos_not_lvt.patch (a layout slip caught by LVS).

### Blocks

Each drawn block has its own configuration with its area and at least one row on the block alone, all SIGNOFF PASS in the CI run of 3ff5e12, with zero DRC errors and an LVS match.

| Block | Area (um2) | Budget (um2) | Row on the block alone | Worst figure |
|---|---|---|---|---|
| sopxo_amp | 394.2 | 2,500 | amp_rn, at least 180 ohm | 347.1 ohm, ss_cold, VDDIO 1.62 V |
| sopxo_bias | 2,885.2 | 8,000 | bias_iref, 5 to 11 uA | 5.43 to 9.39 uA |
| sopxo_buffer | 2,889.2 | 8,000 | buffer_skew, within 0.5 ns, XO within 10 degrees of antiphase | -0.497 ns, ss_cold, 0.6 V, -10 degrees |
| sopxo_shifter | 172.4 | 600 | shifter_duty, 48 to 52 % | 50.34 to 51.00 % |
| sopxo_bank | 4,557.1 | MIM array and 2,000 | bank_power, at most 1 uW | 0.11 nW, ff_hot |
| sopxo_guard | 1,873.7 | 2,000 | guard_trip (core supply at which ON rises), 0.2 to 0.55 V, and six more rows | 0.346 to 0.432 V |

The drawings are in doc/layout_sopxo_amp.png, doc/layout_sopxo_bias.png, doc/layout_sopxo_buffer.png, doc/layout_sopxo_shifter.png, doc/layout_sopxo_bank.png and doc/layout_sopxo_guard.png (`make layout`, then layout/png.py). The amplifier interdigitates its fingers with end dummies and keeps XI apart from XO, the buffer's input pair is common-centroid with its loads interleaved around their diode and its two chains mirrored, the shifter's halves are mirror images, and the bank's XO array is the mirror image of its XI array, with every bit's units centred on the array's middle. The mirror diode is drawn with end dummies in sopxo_bias, apart from its copies in sopxo_amp and sopxo_buffer, because the blocks are drawn separately. Their placement side by side is left to the top level, which is not drawn.

### Chosen sizes

The amplifier sweep (doc/sweep.md, `make sweep`, schematic, .op and .ac at 39 MHz) holds the mirror current fixed and sweeps the pMOS width. It chose 300 um of pfet_01v8_lvt at L 0.35 um (30 fingers of 10 um), where the lowest R_N over the three corners (369 ohm, ss_cold) is within 6 % of the best in the sweep (392 ohm at 800 um) at less than half the width and gate capacitance. The model follows the same sweep within 0.1 %. The nMOS current source is 24 um of nfet_01v8_lvt at L 0.5 um (6 fingers of 4 um), mirrored from a 2 um device fed from VDDIO through 160 kohm, about 90 uA at tt. The buffer's pair of 4 um a side sits on a tail of four 2 um units with loads of two units a side, and its gates are biased from NCM, a tap 13.6 kohm up the reference resistor. Its driver pMOS are 12.6 um wide, because at ss_cold they run in weak inversion and set the chains' mismatch. The square bench (doc/square.md, `make square`, schematic) gives 0.14 ns sigma of high time at tt and 0.48 ns at ss_cold over 30 seeds. Rf is 500 kohm, RG is 1 Mohm, C1 and C2 are 5 pF, CG is 1 pF and the buffer's coupling capacitors are 0.5 pF each. C1 and C2 are each a fixed 4.18 pF part (45.57 um square) and 63 bank units of 25 fF (3.385 um square), the LSB that keeps the largest trim step under 4 ppm at tt (finding T1). Each bank switch is 0.42 um of nfet_01v8 at L 0.15 um for each unit it switches, so the whole bank on adds under 4 ohm a pin of series loss, and each plate holder is a pfet_01v8_lvt of W 0.42 um and L 4 um, whose 0.4 to 12 Mohm leaves an off unit's plate floating at 39 MHz. The reasons for each size are beside the devices in spice/.

The buffer draws about 17 uW at tt, over its 10 uW line in the architecture's budget, and the total of 80.5 uW (osc tt, R_S 60 ohm, CI run of 3ff5e12, with the bank, guard and ctrl clock path) stays under the plan's 90 uW.

### Bench run times

Wall times of `signoff sim signoff/sopxo.toml BENCH --corner CORNER --samples 0` on 8 cores with nothing else running, one thread per ngspice run, extracted core and bank.

| Bench | Runs per corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rn | 7 at tt, 5 at ss_cold and ff_hot | 3.8 s | 3.3 s | 3.1 s |
| trim | 1 (64 codes) | 8.5 s | 11.1 s | 10.0 s |
| startup | 1 | 11.6 s | 13.6 s | 12.4 s |
| stability | 1 | 3.4 s | 3.2 s | 3.3 s |
| devices | 1 | 0.6 s | 0.6 s | 0.5 s |
| model | 1 (eight ngspice runs) | 12.4 s | 13.7 s | 14.2 s |

One osc run (262 crystal cycles) takes 150 s of wall time and CPU alone on the machine at tt (`make`, 161 s with its set-up and layout), against about 120 s before the bank and the longer settle. One sustain run (162 cycles) takes 81 s. `signoff run` makes 50 osc runs (24 corner, supply and crystal cases, 2 typical, 20 mismatch samples and 4 at the code ends) and 24 sustain runs. In the CI run of 3ff5e12, with 8 runs sharing the cores at a time, its spec check took 2,055 s, and by the times of their files the osc runs took 266 s each on average (13,300 s in all) and the sustain runs 50 s.

The whole of CI (package installs, 284 pytest tests, `make layout`, `make flow`, and `signoff run` on the eight configurations in signoff/) ran on clean clones with an empty HOME, on 8 cores with nothing else running, and exited 0 both times. On commit 3ff5e12 it took 2,682 s of wall time and 18,787 s of CPU time. On commit 4fc3dfe, which differs only in documents and the plot script, cloned beside the project's shared folder so that the lock was compared, it took 2,018 s of wall time and 14,094 s of CPU time (spec check 1,501 s), and every figure of values.csv, every osc log and the start-up records were the same as in the run of 3ff5e12. The verdicts were SIGNOFF OPEN for sopxo, with its four planted faults caught and the lock matched, and SIGNOFF PASS for sopxo_amp, sopxo_bank, sopxo_bias, sopxo_buffer, sopxo_crossings, sopxo_guard and sopxo_shifter. Both runs are over the budget of 3 CPU-hours and of 30 minutes on 8 cores, which stands in signoff/pending as ci_budget.

## Use

```
make          # packages, layout, then one osc run (tt, 0.6 V, 1.8 V, R_S 60 ohm, middle code) with its figures
make sim-tt   # every bench at tt, mismatch samples included
make check    # pytest, the layout, then signoff run on each configuration in signoff/
```

Both `make` and `make check` install the Python packages they import (numpy, scipy, matplotlib, pytest) and draw the blocks before anything simulates them, so they run on a fresh clone.

`make sweep`, `make amplitude`, `make crossings`, `make square`, `make plain-stage` and `make osc-window` rerun the studies in doc/, and `make plots` draws the datasheet's plots. They are not part of CI. `make datasheet` rewrites the electrical-characteristics tables of doc/datasheet.md and redraws its start-up plot from the last `signoff run signoff/sopxo.toml` in build/.

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45, KLayout's Python module ($PYTHON_EXE) and the SKY130 PDK under $PDK_ROOT. `signoff run signoff/sopxo.toml` judges every row of the specification and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason and best figure. CI (.ci/run) installs its Python packages, runs `make check`, prints signoff/pending and its own wall time, and fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, the top level, and sopxo_bank.py, which writes the bank's netlist |
| benches/ | ngspice decks for the rows and studies (rn, trim, osc, startup, stability, devices, amp, bias, buffer, shifter, square) |
| layout/ | draw.py, which draws the four core blocks and the load-trim bank, and png.py for their pictures |
| sopxo/ | the model (model, smallsignal, netlist, modelbench), measurement code (clock, trim, settle, waves, runlog) and kit helpers |
| tests/ | pytest tests, with their netlists in tests/cases/ and the planted faults in tests/faults/ |
| scripts/ | the sweep, amplitude, crossing, square, plain-stage and window studies, the datasheet's plots and tables |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, model reference, porting note, design review and its reviews, failures, study results, plots and layout pictures |
