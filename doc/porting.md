# Porting note

The sizing method of "0.35V, 4.1 uW, 39MHz Crystal Oscillator in 40nm CMOS" (Saito et al., ISLPED 2012, Sections 2.1 to 2.5) chooses the inverter width where added transconductance stops paying for its own parasitic capacitance, judged by R_N from equation (4) of that paper. sopxo keeps the method and its figures of merit but not its circuit, because SKY130's low-threshold devices at 0.6 V behave differently from 40 nm devices at 0.35 to 0.5 V.

## Device facts

The table comes from the devices bench (`signoff sim signoff/sopxo.toml devices --corner CORNER`, schematic devices of W 5 um at |V_DS| 0.3 V). V_T is the model's threshold at that bias. Current is per um of width.

| Device, bias | tt, 27 C | ss_cold | ff_hot |
|---|---|---|---|
| nfet_01v8_lvt L 0.15 um, V_T | 0.604 V | 0.662 V | 0.534 V |
| nfet_01v8_lvt L 0.5 um, V_T | 0.518 V | 0.565 V | 0.456 V |
| pfet_01v8_lvt L 0.35 um, V_T | -0.336 V | -0.502 V | -0.137 V |
| nMOS L 0.15 um at V_GS 0.3 / 0.45 / 0.6 V (uA/um) | 0.0015 / 0.060 / 1.80 | 0.00012 / 0.0083 / 0.43 | 0.018 / 0.39 / 6.3 |
| nMOS L 0.5 um at V_GS 0.3 / 0.45 / 0.6 V (uA/um) | 0.0026 / 0.13 / 2.74 | 0.00044 / 0.037 / 1.37 | 0.017 / 0.43 / 5.0 |
| pMOS L 0.35 um at V_SG 0.3 / 0.45 / 0.6 V (uA/um) | 0.20 / 1.43 / 4.92 | 0.0079 / 0.17 / 1.46 | 1.78 / 4.98 / 9.74 |
| nMOS L 0.15 um, g_m/C_gg at V_GS 0.3 / 0.45 / 0.6 V (mS/pF) | 0.10 / 2.9 / 62 | 0.010 / 0.51 / 18 | 0.86 / 14 / 156 |
| pMOS L 0.35 um, g_m/C_gg at V_SG 0.3 / 0.45 / 0.6 V (mS/pF) | 3.7 / 11.8 / 17.2 | 0.26 / 3.6 / 13.9 | 10.6 / 14.4 / 17.1 |

The nMOS at its shortest length has the higher threshold, because the halo implants raise it at short channels. The pMOS cannot be shorter than 0.35 um.

## What changed

Equal widths. The paper sizes the nMOS and pMOS at equal width and equal length (40 nm). pfet_01v8_lvt needs L of 0.35 um, so equal widths would give the pMOS 2.3 times the gate area of the nMOS. The reproduction of the paper's sweep therefore keeps equal gate area instead, with the nMOS at L 0.15 um.

Plain inverter. The reproduction (doc/sweep.md, `make sweep`, schematic, tt) shows the paper's shape on SKY130. VDDmin follows a/W + b for narrow devices and c log W + d for wide ones, and R_N/R_S against supply peaks and falls as in the paper's Figure 4. At 0.6 V, however, the plain inverter idles with its nMOS about 0.2 V below threshold, and even 5 mm of gate gives under 200 ohm at tt. Its current follows the sum of both thresholds, which moves by about +0.23 V at ss_cold and -0.28 V at ff_hot, so no single width meets 180 ohm at every corner within the power budget.

Split bias. The product amplifier keeps the CMOS inverter at 39 MHz but splits its DC bias. The pMOS gate is XI and the feedback resistor holds XI at the XO level, so the pMOS, the stronger device at 0.6 V, sets XO. The nMOS gate NG is coupled from XI through a 1 pF MIM capacitor and held by a 1 Mohm res_high_po at the gate voltage of a mirror whose reference current comes from VDDIO through a 160 kohm res_high_po. The mirror fixes the DC current at about 90 uA at tt (12 times the 7.5 uA reference), and with most of the gain in the weakly inverted pMOS, g_m follows the current rather than the thresholds. NG can sit above the core rail if a corner needs it, because the reference runs from VDDIO.

nMOS length. The nMOS uses L 0.5 um. Its threshold is about 0.09 V below that of L 0.15 um, and it has less drain-induced barrier lowering at the 0.12 V of drain voltage left at ss_cold, so the mirror ratio holds.

Width sweep. The method is applied to the pMOS width of the split-bias amplifier with the current fixed by the mirror, at all three corners (doc/sweep.md). R_N at 0.6 V rises with width at ss_cold until about 300 to 400 um and falls past 150 um at ff_hot, where the extra capacitance outweighs the extra g_m. The product takes W_p = 300 um, where the lowest R_N over the corners is within 3 % of its best (318 ohm at ss_cold, 405 ohm at tt, 415 ohm at ff_hot, in the sweep without wire loads).

Operating point. The architecture first aimed at 4 to 10 mS and 150 uA. The sweep showed that at 60 uA the weakly inverted pMOS already gives R_N well above 180 ohm at every corner, so the product runs at a lower current than planned. The reference was later cut from 240 to 160 kohm, which raised it to about 90 uA, because fast devices with high resistors at 70 C gave only 154 ohm with the smaller current.
