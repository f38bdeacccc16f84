# sopxo

sopxo is a 39 MHz Pierce crystal-oscillator macro in SKY130 for a battery-powered sensor-node chip. Its amplifier runs from a 0.6 V core rail (0.45 to 0.8 V), its bias reference and CLK output from a 1.8 V I/O rail (1.62 to 1.98 V). The amplifier is a CMOS inverter with split DC bias, sized by the width sweep of the published method, and it shows at least 180 ohm of negative resistance at every corner. A squaring buffer and a level shifter turn the crystal sine into CLK.

```
              C1 5 pF              C2 5 pF
               |                    |
 crystal XI ---+---[ sopxo_amp ]---+--- XO crystal
               |   pMOS gate on XI  |
               |   nMOS gate on NG  |
               +--CG 1 pF-- NG      |
               |             \------[ sopxo_bias ]  Rf 500 kohm XI-XO, reference from VDDIO,
               |                                     mirror and RG 1 Mohm holding NG, NBIAS
               +--CCN 0.5 pF-- BINN --+
               +--CCP 0.5 pF-- BINP --+--[ sopxo_buffer ]-- IN, INB --[ sopxo_shifter ]--> CLK
                                          split-biased first       cross-coupled pMOS with
                                          stage, duty pump on      limiters, latch, CLK driver
                                          BINP, squaring stages    (VDDIO domain)
```

All capacitors are cap_mim_m3_1 in sopxo_caps. The top level sopxo (spice/sopxo.spice) adds estimated wire loads on the nets between blocks.

## Results

Every figure below comes from the schematic netlists (nothing is drawn yet), run by `signoff sim signoff/sopxo.toml BENCH --corner CORNER`, which runs the same decks and post steps as `signoff run`. The corners are the specification's: tt (27 C, VDDIO 1.8 V), ss_cold (0 C, res and cap high, VDDIO 1.62 V) and ff_hot (70 C, res and cap low, VDDIO 1.98 V), at 0.6 V core unless the row says otherwise. The osc bench preloads the crystal at its running current for each corner, supply pair and crystal (doc/amplitude.md). Only SIGNOFF PASS is signed off, and the present verdict is SIGNOFF OPEN, with the misses below in signoff/pending.

| Row | Limit | Worst figure | Where | Run | Status |
|---|---|---|---|---|---|
| rn_0v6 | at least 180 ohm | 281.5 ohm | ss_cold | rn, all corners | met |
| rn_0v5 | at least 60 ohm | 348.3 ohm | tt, 0.5 V | rn tt | met |
| rn_0v45 (stretch) | at least 60 ohm | 324.6 ohm | tt, 0.45 V | rn tt | met |
| clk_typ_cycles | 200 cycles | 200 | tt, R_S 10 and 60 ohm | osc tt | met |
| clk_typ_duty_low | at least 45 % | 46.52 % | tt, R_S 10 ohm | osc tt | met |
| clk_typ_duty_high | at most 55 % | 47.02 % | tt, R_S 60 ohm | osc tt | met |
| power | at most 180 uW | 46.8 uW | tt, R_S 60 ohm | osc tt | met |
| clk_cycles | 200 cycles | 200 | every corner and supply end | osc, all corners | met |
| clk_duty_low | at least 40 % | 39.96 % | ss_cold, 0.6 V, 1.98 V, R_S 60 ohm | osc ss_cold | missed, pending |
| clk_duty_high | at most 60 % | 49.58 % | ss_cold, 0.8 V, 1.98 V, R_S 60 ohm | osc ss_cold | met |
| clk_mc_cycles | 200 cycles | 200 | tt, 10 mismatch samples | osc tt | met |
| clk_mc_duty_low | at least 40 % | 38.84 % | tt, sample 5 | osc tt | missed, pending |
| clk_mc_duty_high | at most 60 % | 51.86 % | tt, sample 2 | osc tt | met |
| startup_amp | at most 20 us | 0.94 us | ss_cold | startup, all corners | met |
| startup_buffer | at most 20 us | not measured | tt and ss_cold (ff_hot 0 us) | startup, all corners | pending |
| stability_amp | at least 45 deg | 99.9 deg | ss_cold | stability, all corners | met |
| stability_buffer | at least 45 deg | not measured | every corner | stability, all corners | pending |
| model_rn | at most 15 % | not built | | | pending |
| rn_0v8 (project) | at least 180 ohm | 307.2 ohm | ss_cold, 0.8 V | rn, all corners | met |
| rn_vddio (project) | at least 180 ohm | 271.4 ohm | ff_hot, VDDIO 1.62 V | rn, all corners | met |
| sustain (project) | at least 0 ohm | 42.2 ohm | ff_hot, 0.8 V, 1.98 V, R_S 10 ohm | osc, all corners | met |

The duty misses come from the squaring buffer's duty pump, which balances charge at its own sink gates rather than at CLK, and whose small ratio devices mismatch (doc/failures.md, doc/design_review.rst findings 13 to 16). With the crystal at rest the same loop relaxes at about 3.6 MHz, so CLK carries a false clock during build-up and BINP has no settled bias.

### R_N at each corner

From the rn bench (probe current between XI and XO at 39 MHz, C0 of 1.5 pF across them), schematic, R_S excluded.

| Core supply, I/O supply | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.6 V, corner VDDIO | 365.3 ohm | 281.5 ohm | 324.6 ohm |
| 0.6 V, 1.62 V | 332.8 ohm | 281.5 ohm | 271.4 ohm |
| 0.6 V, 1.98 V | 393.9 ohm | 331.1 ohm | 324.6 ohm |
| 0.8 V, corner VDDIO | 387.2 ohm | 307.2 ohm | 360.0 ohm |
| 0.5 V, corner VDDIO | 348.3 ohm | 174.0 ohm | 363.7 ohm |
| 0.45 V, corner VDDIO | 324.6 ohm | 51.9 ohm | 368.1 ohm |

The rows at 0.5 and 0.45 V hold at tt only. Crossings outside these corners are in doc/crossings.md (`make crossings`). Fast devices with high resistors at 70 C and VDDIO 1.62 V give 154 ohm, which stands in signoff/pending as crossing_ff_high_res.

### Chosen sizes

The amplifier sweep (doc/sweep.md, `make sweep`, schematic, .op and .ac at 39 MHz) holds the mirror current fixed and sweeps the pMOS width. It chose 300 um of pfet_01v8_lvt at L 0.35 um (30 fingers of 10 um), where the lowest R_N over the three corners is within 3 % of its best. The nMOS current source is 24 um of nfet_01v8_lvt at L 0.5 um (6 fingers of 4 um), mirrored from a 2 um device fed from VDDIO through 240 kohm. Rf is 500 kohm, RG is 1 Mohm, C1 and C2 are 5 pF, CG is 1 pF and the buffer's coupling capacitors are 0.5 pF each. The reasons for each size are beside the devices in spice/.

### Bench run times

Wall times of `signoff sim signoff/sopxo.toml BENCH --corner CORNER` on 8 cores, one thread per ngspice run.

| Bench | Runs per corner | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| rn | 6 | 1.3 s | 1.4 s | 1.2 s |
| osc | 28 under `signoff sim`, 16 at ss_cold and ff_hot under `signoff run` | 218 s | 201 s | 193 s |
| startup | 1 | 8.0 s | 6.7 s | 7.2 s |
| stability | 1 | 1.1 s | 1.2 s | 1.3 s |
| devices | 1 | 0.8 s | | |

One osc run takes about 48 s of CPU at tt. `signoff sim` runs the tt-only and mismatch rows at whichever corner it is given, so the osc times at ss_cold and ff_hot are above what `signoff run` spends there.

The whole of CI (.ci/run on a clean clone with an empty HOME: package installs, 121 pytest tests, and `signoff run signoff/sopxo.toml`) took 510 s of wall time, of which the spec check took 499 s (commit 4e3fadb). That run gave the same figures as the table above and the verdict SIGNOFF OPEN.

## Use

```
make          # osc bench at typical, prints the oscillator's figures
make check    # pytest, then signoff run on each configuration in signoff/
```

`make sweep`, `make amplitude` and `make crossings` rerun the studies in doc/. They are not part of CI.

The project needs `signoff`, the sign-off command installed on the design machine, together with ngspice 45 and the SKY130 PDK under $PDK_ROOT. `signoff run signoff/sopxo.toml` judges every row of the specification and ends with its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason and best figure. CI (.ci/run) installs its Python packages, runs `make check`, prints signoff/pending and its own wall time, and fails on SIGNOFF FAIL or ERROR.

## Layout of the repository

| Path | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top level |
| benches/ | ngspice decks for the rows (rn, osc, startup, stability, devices) |
| sopxo/ | measurement code (clock, settle, waves, runlog) and kit helpers |
| tests/ | pytest tests, with their netlists in tests/cases/ |
| scripts/ | the sweep, amplitude and crossing studies |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | porting note, design review, failures, study results |
