# Amplifier model

sopxo.model computes the negative resistance at 39 MHz from the small-signal quantities of the amplifier as built. It takes every parameter from an ngspice operating point of the same netlist that the rn bench simulates, at the same corner, so the model bench sees the extracted blocks. No parameter comes from a table.

## Equations

The model keeps three nodes: XI, XO and the nMOS gate NG. Its nodal admittance matrix at the carrier holds:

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

C_gd and C_dg are kept apart because a charge-based device model makes them differ (at tt the pMOS has 6 fF of C_gd against 42 fF of C_dg). NG is eliminated by Kron reduction, which leaves the two-port Y of the pins. The motional branch sees

Z = (y11 + y12 + y21 + y22) / (y11 y22 - y12 y21),

and R_N = -Re Z. With C_dg = C_gd = 0 on both devices, gds = 0, Rf and RG open, no capacitance on NG other than CG and no pin losses, NG follows XI exactly and Z reduces to the specification's formula with gm = gm_p + gm_n and C_P + C0 in place of C_P. tests/test_model.py shows that to 1e-12, with C1 and C2 in both orders.

The kit's res_high_po puts half of its body's capacitance to the substrate at each end, and the extraction splits Rf and RG into segments of about 100 kohm through inner nets. The model keeps each resistor as that ladder, with the capacitance of every net along it, and takes its two-port from the product of the sections' chain matrices. Rf is 500 kohm with about 20 fF along it (41 fF for RG), so wRC is 2.5 at the carrier, and a lumped resistor would miss both the capacitance that the pins see and part of the loss.

## Parameters from the operating point

The model bench (`signoff sim signoff/sopxo.toml model --corner tt`, command python3 -m sopxo.modelbench) runs the rn bench's deck on $SIGNOFF_NETLIST, then the same circuit with `op` and a print of every queried value, then `.noise`. sopxo.netlist flattens the netlist and sopxo.smallsignal sorts the values into the model.

| Quantity | Taken from |
|---|---|
| gm, gds, C_gg, C_gd, C_dg, C_dd | each device's gm, gds, cgg, cgd, cdg, cdd, the overlap capacitances cgso, cgdo and cgbo, and the drain junction (capbd or capbs, whichever terminal is on XO), summed over the fingers whose gate is XI (pMOS) or NG (nMOS) and whose drain is XO |
| diffusion resistance | rsh of the device's binned model card (showmod) times nrs and nrd; gm and gds are divided by 1 + (gm + gmbs) R_S + gds (R_S + R_D), because the reported values are those of the intrinsic device |
| C1, C2, C_P, CG, C_NG, C_NG,XO | every capacitor of the netlist (MIM capacitors at their corner value, wire estimates of the top level, the extracted capacitances) by the two nodes it joins, and the gate capacitance of any other device on those nodes |
| Rf, RG and their ladders | the poly resistor segments in series along each chain, with their body capacitance at their ends and the extracted capacitance of each inner net (a capacitance from an inner net to a pin counts as one to ground) |
| g1 and the buffer's share of C1 (likewise C2) | the buffer input BA in series with its coupling capacitor, where BA carries the pair's gate capacitance, its wiring and its 640 kohm bias resistor |
| C0 | the bench's crystal shunt capacitor |

Every other net is taken as AC ground. A device, resistor or capacitor that reaches a kept node in a way the model does not know stops the bench with an error, as does a missing or unreadable value.

## Agreement with the transistors

From the model bench at each corner on the extracted netlists (0.6 V core, the corner's VDDIO), with R_N of the transistors from the rn bench's deck on the same netlist. `signoff sim signoff/sopxo.toml model --corner CORNER` and the CI run of commit 1f5c7d3 give the same figures.

| Corner | R_N, model (ohm) | R_N, transistors (ohm) | Error | gm at the pins (mS) | output conductance (uS) | C1, C2, C_P + C0 (pF) | NG over XI |
|---|---|---|---|---|---|---|---|
| tt | 459.7 | 458.3 | 0.31 % | 2.654 | 205.1 | 5.434, 5.205, 1.526 | 0.917 |
| ss_cold | 361.9 | 360.3 | 0.43 % | 2.301 | 235.9 | 6.004, 5.808, 1.533 | 0.922 |
| ff_hot | 442.4 | 441.6 | 0.18 % | 2.803 | 333.0 | 4.908, 4.636, 1.526 | 0.908 |

The specification's formula on the same gm, C1, C2 and C_P gives 554.5, 443.3 and 625.7 ohm, 21 to 42 % high, because it leaves out the output conductance. The locked limit is 15 %.

The model reads 0.2 to 0.4 % high. A two-port .ac of the rn bench's circuit at ff_hot (both pins driven in turn, outside sign-off) agrees with the model's pin admittances to 0.02 % in y21, and puts the rest in about 4 fF of C_P that the model does not find. doc/failures.md records the two cuts before this one. On the schematic netlists of the width sweep (doc/sweep.md) the model is within 0.1 % of the transistors at 0.6 V and gives the same VDDmin fits.

The planted fault tests/faults/load_cap_decimal.patch widens C2 to 498.5 um. On a patched copy the model bench gives 91.2, 66.6 and 113.2 ohm at tt, ss_cold and ff_hot against 91.0, 66.2 and 113.2 ohm from the transistors, and sign-off catches it on row rn_0v6.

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

| Corner | tau, R_S 60 / 10 ohm (us) | XI amplitude, R_S 60 ohm (V) | XO noise (nV/rtHz) | flicker corner (kHz) | loaded Q, R_S 60 ohm | L at 1, 10, 100 kHz, R_S 60 ohm (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 27.8 / 24.7 | 0.276 | 4.26 | 104 | 12,397 | -131.3, -146.3, -153.9 |
| ss_cold | 36.8 / 31.6 | 0.277 | 3.37 | 95 | 12,595 | -133.8, -148.7, -156.1 |
| ff_hot | 29.1 / 25.7 | 0.267 | 4.98 | 111 | 9,049 | -127.6, -144.6, -152.4 |

The osc bench's running XI amplitude on the schematic with R_S 60 ohm is about 0.32 V at each corner (doc/amplitude.md), so the amplitude estimate reads about 15 % low. The reason is that a clipped XO carries a fundamental above half the supply. ngspice has no periodic noise analysis and its devices are silent in transient, so the phase-noise figures rest on Leeson's formula alone, with no simulated up-conversion of the flicker noise.
