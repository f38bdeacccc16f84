# Amplifier and load-trim model

sopxo.model computes the negative resistance at 39 MHz and the load that the crystal sees at every trim code from the small-signal quantities of the amplifier and the load-trim bank as built. It takes every parameter from an ngspice operating point of the same netlist that the rn and trim benches simulate, at the same corner, so the model bench sees the extracted blocks. No parameter comes from a table.

## Equations

The model keeps XI, XO, the nMOS gate NG and the bottom plate P_k of each group of trim units. Its nodal admittance matrix at the carrier holds:

| Element | Between | Admittance |
|---|---|---|
| C1 | XI and ground | jwC1 + g1 |
| C2 | XO and ground | jwC2 + g2 |
| C_P and C0 | XI and XO | jw(C_P + C0) |
| Rf | XI and XO | the ladder of its poly segments, each with its capacitance to the substrate |
| CG | XI and NG | jwCG |
| NG to ground | NG and ground | jwC_NG plus RG as a ladder to the mirror |
| NG to XO | NG and XO | jwC_NG,XO |
| pMOS | gate XI, drain XO | y_gg = jwC_gg, y_gd = -jwC_gd, y_dg = gm - jwC_dg, y_dd = gds + jwC_dd |
| nMOS | gate NG, drain XO | the same four terms |
| trim units of plate P_k | its pin and P_k | jwC_U,k |
| plate to AC ground | P_k and ground | Y_P,k = g_P,k + jwC_P,k, with the bit on or off |
| plate couplings | P_k and the other pin, NG or another plate | jwC, extracted wiring only |

C_gd and C_dg are kept apart because a charge-based device model makes them differ (at tt the pMOS has 6 fF of C_gd against 42 fF of C_dg). NG and the plates are eliminated by Kron reduction, which leaves the two-port Y of the pins. The motional branch sees

Z = (y11 + y12 + y21 + y22) / (y11 y22 - y12 y21),

and R_N = -Re Z. Its series-form load is C_L = -1 / (w Im Z), and the crystal's offset from its frequency at a 4 pF load follows from f = f_s sqrt(1 + C_m / C_L) (sopxo.trim.load_capacitance and offset_ppm). With C_dg = C_gd = 0 on both devices, gds = 0, Rf and RG open, no capacitance on NG other than CG and no pin losses, NG follows XI exactly and Z reduces to the specification's formula with gm = gm_p + gm_n and C_P + C0 in place of C_P. tests/test_model.py shows that to 1e-12, with C1 and C2 in both orders.

A plate with no coupling reduces to one branch on its pin, the units in series with the plate's own admittance:

Y_k = jwC_U,k Y_P,k / (jwC_U,k + Y_P,k).

With the bit on, Y_P,k is the switch's channel (56 ohm for bit 5 at tt) and C_U,k reaches the pin almost whole. With the bit off, the holder's channel is 1.4 Mohm at tt and C_P,k is the off switch's and the holder's junction, overlap and gate capacitance (5.7 fF for bit 0 and 15.4 fF for bit 5 at tt), so each off unit leaves a residue of its capacitance on the pin. A plate's admittance depends only on its own bit, because every device on it has its gate on that bit's trim input and the units block the pin's DC level. The model therefore takes each plate from two operating points, the lowest code (every bit off) and the top code (every bit on), and builds Z at every code from those states. The figures in this paragraph are from the model bench at tt on the netlist of the agreement tables below. tests/test_model.py checks the branch against the node equations of an ideal transconductor with a resistor and a capacitor on each plate, with the larger plate on either pin.

The kit's res_high_po puts half of its body's capacitance to the substrate at each end, and the extraction splits Rf and RG into segments of about 100 kohm through inner nets. The model keeps each resistor as that ladder, with the capacitance of every net along it, and takes its two-port from the product of the sections' chain matrices. Rf is 500 kohm with about 20 fF along it (41 fF for RG), so wRC is 2.5 at the carrier, and a lumped resistor would miss both the capacitance that the pins see and part of the loss.

## Parameters from the operating point

The model bench (`signoff sim signoff/sopxo.toml model --corner tt`, command python3 -m sopxo.modelbench) runs the rn bench's deck on $SIGNOFF_NETLIST, then the same circuit with `op` and a print of every queried value, then `.noise`. This gives the amplifier and R_N at the rn bench's middle trim code, 100000. For the trim curve it runs the trim bench's circuit with `op` at codes 0 and 63, its trim sources set to 0 V or VDDIO, and then the trim bench's deck itself. sopxo.netlist flattens the netlist and sopxo.smallsignal sorts the values into the model.

| Quantity | Taken from |
|---|---|
| gm, gds, C_gg, C_gd, C_dg, C_dd | each device's gm, gds, cgg, cgd, cdg, cdd, the overlap capacitances cgso, cgdo and cgbo, and the drain junction (capbd or capbs, whichever terminal is on XO), summed over the fingers whose gate is XI (pMOS) or NG (nMOS) and whose drain is XO |
| diffusion resistance | rsh of the device's binned model card (showmod) times nrs and nrd; gm and gds are divided by 1 + (gm + gmbs) R_S + gds (R_S + R_D), because the reported values are those of the intrinsic device |
| C1, C2, C_P, CG, C_NG, C_NG,XO | every capacitor of the netlist (MIM capacitors at their corner value, wire estimates of the top level, the extracted capacitances) by the two nodes it joins, and the gate capacitance of any other device on those nodes |
| Rf, RG and their ladders | the poly resistor segments in series along each chain, with their body capacitance at their ends and the extracted capacitance of each inner net (a capacitance from an inner net to a pin counts as one to ground) |
| g1 and the buffer's share of C1 (likewise C2) | the buffer input BA in series with its coupling capacitor, where BA carries the pair's gate capacitance, its wiring and its 640 kohm bias resistor |
| C0 | the bench's crystal shunt capacitor |
| plates | every net that a capacitor joins to XI or XO, other than the kept nodes, the nets that a voltage source holds, the trim inputs and the inner nets of resistor chains |
| C_U,k | every capacitor between the plate and the pin that holds most of its capacitance |
| g_P,k and C_P,k | gds and C_dd of each device with a diffusion on the plate and its gate, other diffusion and bulk at AC ground (the switch and the holder), degenerated as above, the gate capacitance of any device whose gate is the plate, a resistor chain from the plate to AC ground, and every capacitor from the plate to ground or to a net that is not kept |
| plate couplings | every other capacitor on a plate |
| bit of a plate | the trim input (trim0 to trim5) on the gates of the plate's devices |

Plates are found by their connections, not by their names, so the schematic's xdut.xcore.xbank.pa3 and the generated net names of an extraction are treated alike. Every other net is taken as AC ground, and the trim inputs count as AC ground because 1 kohm holds each of them on the benches. A capacitor with both plates on one net, such as the bank's dummy unit on XO, carries no current and is left out. A device, resistor or capacitor that reaches a kept node or a plate in a way the model does not know stops the bench with an error, as do a plate switched by two bits, plates that differ between the two codes, a missing or unreadable value, and a netlist with no switched plate.

| Figure | Meaning |
|---|---|
| rn_model_ohm, rn_ohm, rn_error_pct | R_N of the model and of the rn bench at the middle code, and their difference over the rn bench's |
| load_model_pf, load_pf | series-form load at the middle code, model and rn bench |
| trim_range_model_ppm, trim_range_ppm, trim_range_error_pct | offset at code 0 less offset at code 63, model and trim bench, and their difference over the trim bench's |
| load_model_combined_pf | the model's load at the middle code built from the plates of codes 0 and 63, which equals load_model_pf when each plate depends on its own bit alone |
| model_gm_ms, model_go_us, model_c1_pf, model_c2_pf, model_cp_pf | the specification formula's quantities seen at the pins at the middle code, the bank included |

The bench also writes trim_model.dat into its run folder, with the model's and the trim bench's offset (ppm) and load (pF) at every code.

## Agreement with the transistors

From the model bench in the CI run of commit 76fc8b9 (`signoff run signoff/sopxo.toml`), at each corner (0.6 V core, the corner's VDDIO, no board capacitance). The netlist is the extracted layout of sopxo_amp, sopxo_bias, sopxo_bank, sopxo_buffer and sopxo_shifter with the schematic of sopxo_caps. R_N of the transistors is the rn bench's deck and the trim range the trim bench's deck on the same netlist, at the middle code for R_N.

| Corner | R_N, model (ohm) | R_N, transistors (ohm) | Error | gm at the pins (mS) | output conductance (uS) | C1, C2, C_P + C0 (pF) | NG over XI |
|---|---|---|---|---|---|---|---|
| tt | 448.7 | 447.3 | 0.30 % | 2.654 | 210.4 | 5.539, 5.311, 1.527 | 0.917 |
| ss_cold | 350.9 | 349.4 | 0.43 % | 2.301 | 240.7 | 6.144, 5.948, 1.535 | 0.922 |
| ff_hot | 433.3 | 432.6 | 0.17 % | 2.803 | 339.6 | 4.982, 4.710, 1.528 | 0.908 |

| Corner | Trim range, model (ppm) | Trim range, transistors (ppm) | Error | Load at code 32, model and transistors (pF) | Largest offset error over the codes (ppm) |
|---|---|---|---|---|---|
| tt | 119.50 | 119.41 | 0.08 % | 3.4318, 3.4326 | 0.17 |
| ss_cold | 107.13 | 107.06 | 0.07 % | 3.9266, 3.9278 | 0.17 |
| ff_hot | 116.95 | 116.83 | 0.10 % | 3.0418, 3.0424 | 0.17 |

The largest offset error is at code 0 at every corner. load_model_combined_pf equals load_model_pf to five digits at each corner, so the plates of the drawn bank depend on their own bits alone. doc/plot_trim.png shows the curves (doc/plots.md).

The specification's formula on the same gm, C1, C2 and C_P gives 553.1, 439.4 and 626.9 ohm, 22 to 44 % high, because it leaves out the output conductance. The locked limit is 15 %.

The model reads 0.2 to 0.4 % high. Before the bank was added, a two-port .ac of the rn bench's circuit at ff_hot (both pins driven in turn, outside sign-off) agreed with the model's pin admittances to 0.02 % in y21, and put the rest in about 4 fF of C_P that the model does not find. doc/failures.md records the cuts before this one. On the schematic netlists of the width sweep (doc/sweep.md) the model is within 0.1 % of the transistors at 0.6 V and gives the same VDDmin fits.

Before the bank was added, the planted fault tests/faults/load_cap_decimal.patch widened C2 to 498.5 um. On a patched copy the model bench gave 91.2, 66.6 and 113.2 ohm at tt, ss_cold and ff_hot against 91.0, 66.2 and 113.2 ohm from the transistors, and sign-off caught it on row rn_0v6. The patch does not apply to the present sopxo_caps, whose C1 and C2 are now the fixed parts of 4.18 pF.

## Estimates

The model bench also prints the figures below, each named estimate_ and each only an estimate.

| Figure | Method |
|---|---|
| estimate_tau_rs60_us, estimate_tau_rs10_us | start-up time constant of the crystal current, 2 Lm / (R_N - R_S), with the model's R_N and Lm of 5.554 mH |
| estimate_xi_amplitude_rs*, estimate_xo_amplitude_rs* | each device's gm compressed by 2 I1(x) / (x I0(x)) with x the gate amplitude over n U_T, n from gm over Id and the mean current held (Vittoz), until R_N falls to R_S; where that would swing XO past the rails, XO is held at half the supply |
| estimate_xo_noise_nv | the amplifier's noise at XO at 39 MHz from .noise on the rn bench's circuit, with the motional branch open |
| estimate_flicker_corner_khz | where the summed drain-current noise of all the amplifier's fingers rises to twice its white level, from .noise on one finger of each kind at its own operating point |
| estimate_q_loaded_rs* | 2 pi f Lm / (R_S + the series loss that the circuit shows at the pins with its gm removed) |
| estimate_pn_1k_rs*_dbc and the 10 kHz and 100 kHz ones | Leeson: (S_v / A^2) (1 + (f0 / (2 Q_L df))^2) (1 + f_c / df), with S_v the noise at XO and A the XO amplitude |

.noise runs with the sparse solver, because KLU breaks it. Before the noise figures are trusted, the bench runs .noise on one of Rf's res_high_po segments alone and compares it with 4kTR from its operating point. It stops with an error outside 0.8 to 1.25. The ratio was 0.998 at tt, 0.986 at ss_cold and 1.022 at ff_hot.

The table is from the same model bench runs as the agreement tables, at the middle trim code, where the switches' channels add their loss to the loaded Q.

| Corner | tau, R_S 60 / 10 ohm (us) | XI amplitude, R_S 60 ohm (V) | XO noise (nV/rtHz) | flicker corner (kHz) | loaded Q, R_S 60 ohm | L at 1, 10, 100 kHz, R_S 60 ohm (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 28.2 / 25.0 | 0.275 | 4.25 | 104 | 12,155 | -131.2, -146.3, -153.9 |
| ss_cold | 37.5 / 32.1 | 0.276 | 3.36 | 95 | 12,465 | -133.8, -148.7, -156.1 |
| ff_hot | 29.6 / 26.1 | 0.265 | 4.98 | 111 | 8,822 | -127.4, -144.6, -152.4 |

The osc bench's running XI amplitude on the schematic with R_S 60 ohm is about 0.32 V at each corner (doc/amplitude.md), so the amplitude estimate reads about 15 % low. The reason is that a clipped XO carries a fundamental above half the supply. ngspice has no periodic noise analysis and its devices are silent in transient, so the phase-noise figures rest on Leeson's formula alone, with no simulated up-conversion of the flicker noise.
