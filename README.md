# sopxo

sopxo is a 39 MHz Pierce crystal-oscillator macro in SKY130 for a battery-powered sensor-node chip. Its amplifier runs from a core rail of 0.6 to 0.8 V, and its bias reference and CLK output from a 1.8 V I/O rail (1.62 to 1.98 V). The specification also sets R_N at 0.5 V and, as a stretch figure, at 0.45 V, both at typical only. The amplifier is a CMOS inverter with split DC bias, sized by the width sweep of the published method, and it shows at least 180 ohm of negative resistance at every corner. A squaring buffer that compares XI with XO, and a level shifter with a set-reset latch, turn the crystal sine into CLK.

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

| Port | Domain | Function |
|---|---|---|
| XI, XO | core | crystal pins, each with 5 pF to VSS |
| CLK | I/O | square clock at the crystal frequency, into a clkbuf_4 on the benches |
| VDD | core | amplifier and squaring buffer, 0.6 to 0.8 V |
| VDDIO | I/O | reference current, level shifter and CLK driver, 1.62 to 1.98 V |
| VSS | | ground and the one substrate tie |
| TRIM0 to TRIM5 | I/O | load-trim code, binary, TRIM5 the most significant bit; 100000 gives 5 pF per pin |

## Results

The figures below come from the CI run of commit 1f5c7d3 (.ci/run on a clean clone with an empty HOME), in which `signoff run signoff/sopxo.toml` simulated every row on the extracted netlists of sopxo_amp, sopxo_bias, sopxo_buffer and sopxo_shifter, with sopxo_caps and the clkbuf_4 load from their schematics. Extraction is capacitance only. The corners are the specification's: tt (27 C, VDDIO 1.8 V), ss_cold (0 C, res and cap high, VDDIO 1.62 V) and ff_hot (70 C, res and cap low, VDDIO 1.98 V), at 0.6 V core unless the row says otherwise. The osc bench preloads the crystal at its running current for each corner, supply pair and crystal (doc/amplitude.md). The verdict is SIGNOFF OPEN, and the two items below that are not met stand in signoff/pending with their reasons. Because they stand there, `signoff run --release` was not tried. doc/datasheet.md gives the least, typical and greatest figure of every row from the same run.

| Row | Limit | Worst figure (extracted) | Where | Status |
|---|---|---|---|---|
| rn_0v6 | at least 180 ohm | 360.3 ohm | ss_cold | met |
| rn_0v5 | at least 60 ohm | 415.8 ohm | tt, 0.5 V | met |
| rn_0v45 (stretch) | at least 60 ohm | 338.3 ohm | tt, 0.45 V | met |
| clk_typ_cycles | 200 cycles | 200 | tt, R_S 10 and 60 ohm | met |
| clk_typ_duty_low | at least 45 % | 50.48 % | tt, R_S 10 ohm | met |
| clk_typ_duty_high | at most 55 % | 51.49 % | tt, R_S 60 ohm | met |
| power | at most 180 uW | 73.2 uW | tt, R_S 60 ohm | met |
| clk_cycles | 200 cycles | 200 | every corner and supply end | met |
| clk_duty_low | at least 40 % | 46.83 % | ff_hot, 0.8 V, 1.62 V, R_S 60 ohm | met |
| clk_duty_high | at most 60 % | 54.96 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm | met |
| clk_mc_cycles | 200 cycles | 200 | tt, 10 mismatch samples | met |
| clk_mc_duty_low | at least 40 % | 48.87 % | tt, sample 2 | met |
| clk_mc_duty_high | at most 60 % | 53.38 % | tt, sample 7 | met |
| startup_amp | at most 20 us | 0.47 us | tt | met |
| startup_buffer | at most 20 us | 0 us | every corner | met |
| stability_amp | at least 45 deg | 100.8 deg | tt | met |
| stability_buffer | at least 45 deg | no figure | every corner | pending: the buffer keeps no negative-feedback loop |
| model_rn | at most 15 % | 0.43 % | ss_cold | met |
| rn_0v8 (project) | at least 180 ohm | 429.7 ohm | ss_cold, 0.8 V | met |
| rn_vddio (project) | at least 180 ohm | 358.4 ohm | ss_cold, VDDIO 1.98 V | met |
| sustain (project) | at least 0 ohm | 38.3 ohm | ff_hot, 0.8 V, 1.98 V, R_S 10 ohm | met |
| quiet_start (project) | at most 0 edges | 0 | every corner | met |
| clk_mc_ss_duty_low (project) | at least 40 % | 44.12 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, sample 2 | met |
| clk_mc_ss_duty_high (project) | at most 60 % | 60.54 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm, sample 10 | missed, pending |

At ss_cold with R_S 60 ohm the crystal's phase and XO's clipping leave the buffer's gates at different common modes at the two crossings of XI and XO, which puts about 3 points of duty into the first stage, and the chains' mismatch there is about twice that of the square bench. The specification's mismatch row at typical holds 48.9 to 53.4 %. doc/failures.md records the revisions that were tried, and doc/design_review.rst the open findings, among them the least amplitude at which CLK is valid during build-up (finding R1).

### R_N at each corner

From the rn bench (probe current between XI and XO at 39 MHz, C0 of 1.5 pF across them), extracted core, R_S excluded, `signoff sim signoff/sopxo.toml rn --corner CORNER`.

| Core supply, I/O supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6 V, corner VDDIO | 458.3 ohm | 360.3 ohm | 441.6 ohm |
| 0.6 V, 1.62 V | 428.6 ohm | 360.3 ohm | 399.5 ohm |
| 0.6 V, 1.98 V | 481.0 ohm | 358.4 ohm | 441.6 ohm |
| 0.8 V, corner VDDIO | 478.8 ohm | 429.7 ohm | 450.6 ohm |
| 0.5 V, corner VDDIO | 415.8 ohm | 110.7 ohm | 432.6 ohm |
| 0.45 V, corner VDDIO | 338.3 ohm | -11.3 ohm | 424.1 ohm |

The rows at 0.5 and 0.45 V hold at tt only. The corner crossings (signoff/sopxo_crossings.toml, in CI) give at least 250.1 ohm, at sf_cold and 0.6 V, and 294.2 ohm at 0.6 V (303.1 ohm at 0.8 V) for fast devices with high passives at 70 C and VDDIO 1.62 V. doc/crossings.md adds the whole oscillator at every crossing, both ends of both supplies and both crystals (`make crossings`, extracted, not in CI), which gives 200 cycles and 46.0 to 54.4 % everywhere.

### Model

sopxo.model computes R_N at 39 MHz from the operating point of the same netlist that the rn bench runs: both devices' gm, gds and capacitances, Rf and RG as the ladders of their poly segments, the diffusion resistances, the divider of CG and the nMOS gate, C1, C2, C_P and C0 (doc/model.md). Without gds, Rf and the device capacitances it is the specification's formula. The model bench (`signoff sim signoff/sopxo.toml model --corner tt`) prints the model's R_N, the rn bench's R_N on the same extracted netlist and their difference, and the model's estimates of the start-up time constant, the running amplitude, the amplifier's noise at XO and the phase noise. The model also takes the load-trim bank's plates from the operating points at codes 0 and 63 and gives the load and frequency offset at every code, and the bench prints its trim range beside the trim bench's on the same netlist (within 0.11 % at tt, ss_cold and ff_hot, schematic bank, doc/plot_trim.png). doc/datasheet.md holds the figures of every corner. The specification's formula on the same gm and capacitances reads 21 to 42 % high, because it leaves out the output conductance. The table is from the model bench in the CI run of commit 1f5c7d3, on the extracted netlists.

| Corner | R_N, model (ohm) | R_N, transistors (ohm) | Error | start-up time constant, R_S 60 ohm (us, estimate) | phase noise at 1, 10, 100 kHz (dBc/Hz, estimate) |
|---|---|---|---|---|---|
| tt | 459.7 | 458.3 | 0.31 % | 27.8 | -131.3, -146.3, -153.9 |
| ss_cold | 361.9 | 360.3 | 0.43 % | 36.8 | -133.8, -148.7, -156.1 |
| ff_hot | 442.4 | 441.6 | 0.18 % | 29.1 | -127.6, -144.6, -152.4 |

The planted faults are tests/faults/gate_coupling_from_xo.patch and tests/faults/load_cap_decimal.patch (circuit slips, caught by rn_0v6, the second one also moving the model's R_N to about a fifth) and tests/faults/amp_nmos_not_lvt.patch (a layout slip caught by LVS).

### Blocks

Each drawn block has its own configuration with its area and one row on the block alone, all SIGNOFF PASS in the same CI run, with zero DRC errors and an LVS match.

| Block | Area (um2) | Budget (um2) | Row on the block alone | Worst figure |
|---|---|---|---|---|
| sopxo_amp | 394.2 | 2,500 | amp_rn, at least 180 ohm | 347.1 ohm, ss_cold, VDDIO 1.62 V |
| sopxo_bias | 2,735.7 | 8,000 | bias_iref, 5 to 11 uA | 5.46 to 9.44 uA |
| sopxo_buffer | 2,622.5 | 8,000 | buffer_skew, within 0.5 ns, XO within 10 degrees of antiphase | -0.491 ns, ss_cold, 0.6 V, -10 degrees |
| sopxo_shifter | 155.7 | 600 | shifter_duty, 48 to 52 % | 50.34 to 50.87 % |

The drawings are in doc/layout_sopxo_amp.png, doc/layout_sopxo_bias.png, doc/layout_sopxo_buffer.png, doc/layout_sopxo_shifter.png and doc/layout_sopxo_bank.png (`make layout`, then layout/png.py). The amplifier interdigitates its fingers with end dummies and keeps XI apart from XO, the buffer's input pair is common-centroid with its loads interleaved around their diode and its two chains mirrored, the shifter's halves are mirror images, and the bank's XO array is the mirror image of its XI array, with every bit's units centred on the array's middle. The mirror diode is drawn with end dummies in sopxo_bias, apart from its copies in sopxo_amp and sopxo_buffer, because the blocks are drawn separately. Their placement side by side is left to the top level, which is not drawn.

### Chosen sizes

The amplifier sweep (doc/sweep.md, `make sweep`, schematic, .op and .ac at 39 MHz) holds the mirror current fixed and sweeps the pMOS width. It chose 300 um of pfet_01v8_lvt at L 0.35 um (30 fingers of 10 um), where the lowest R_N over the three corners (369 ohm, ss_cold) is within 6 % of the best in the sweep (392 ohm at 800 um) at less than half the width and gate capacitance. The model follows the same sweep within 0.1 %. The nMOS current source is 24 um of nfet_01v8_lvt at L 0.5 um (6 fingers of 4 um), mirrored from a 2 um device fed from VDDIO through 160 kohm, about 90 uA at tt. The buffer's pair of 4 um a side sits on a tail of four 2 um units with loads of two units a side, and its gates are biased from NCM, a tap 13.6 kohm up the reference resistor. Its driver pMOS are 12.6 um wide, because at ss_cold they run in weak inversion and set the chains' mismatch. The square bench (doc/square.md, `make square`, schematic) gives 0.14 ns sigma of high time at tt and 0.48 ns at ss_cold over 30 seeds. Rf is 500 kohm, RG is 1 Mohm, C1 and C2 are 5 pF, CG is 1 pF and the buffer's coupling capacitors are 0.5 pF each. The reasons for each size are beside the devices in spice/.

The buffer draws about 17 uW at tt, over its 10 uW line in the architecture's budget, and the total of 73.2 uW stays under the plan's 90 uW.

### Bench run times

Wall times of `signoff sim signoff/sopxo.toml BENCH --corner CORNER` on 8 cores, one thread per ngspice run, extracted core.

| Bench | Runs per corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rn | 6 | 3.9 s | 3.7 s | 3.6 s |
| startup | 1 | 14.2 s | 14.4 s | 15.3 s |
| stability | 1 | 4.0 s | 4.2 s | 3.9 s |
| devices | 1 | 1.2 s | 1.2 s | 1.1 s |
| model | 1 (eight ngspice runs) | 20.0 s | 18.6 s | 15.1 s |

One osc run takes about 2 minutes of CPU on the extracted netlists, against 48 s on the schematic. `signoff run` makes 70 of them (28 at tt, 26 at ss_cold, 16 at ff_hot), and its spec check took 942 s of the CI run, which includes the model bench at each corner.

The whole of CI (package installs, 157 pytest tests, `make layout`, and `signoff run` on the six configurations in signoff/) took 1200 s of wall time on the clean clone of commit 1f5c7d3, and exited 0. The verdicts were SIGNOFF OPEN for sopxo, with both planted circuit faults caught, and SIGNOFF PASS for sopxo_amp, sopxo_bias, sopxo_buffer, sopxo_shifter and sopxo_crossings. A second clean-clone run on commit 9164e56, which changed only the model bench's error handling, gave the same verdicts and figures in 1322 s and exited 0. That clone sat outside the project's parent folder, so its lock check found no lock to compare and printed N/A.

## Use

```
make          # packages, layout, then one osc run (tt, 0.6 V, 1.8 V, R_S 60 ohm, middle code) with its figures
make sim-tt   # every bench at tt, mismatch samples included
make check    # pytest, the layout, then signoff run on each configuration in signoff/
```

Both `make` and `make check` install the Python packages they import (numpy, scipy, matplotlib, pytest) and draw the blocks before anything simulates them, so they run on a fresh clone.

`make sweep`, `make amplitude`, `make crossings`, `make square`, `make plain-stage` and `make osc-window` rerun the studies in doc/, and `make plots` draws the datasheet's plots. They are not part of CI. `make datasheet` rewrites the electrical-characteristics tables of doc/datasheet.md from the last `signoff run signoff/sopxo.toml` in build/.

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
