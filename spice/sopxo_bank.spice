* written by spice/sopxo_bank.py; edit that script and run it again
.subckt sopxo_bank XI XO T0 T1 T2 T3 T4 T5 VDD VSS

* unit capacitors
* 25 fF of cap_mim_m3_1, 3.385 um square with the kit's 0.15 um edge growth
* Each bit has one switch and one holder whatever its width, so an off plate's residue does not scale
* with the bit: the carries into the upper bits step by about 1.6 units, and the bank stays monotonic
* only while that residue is positive.
xca0_0 XI PA0 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca1_0 XI PA1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca1_1 XI PA1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca2_0 XI PA2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca2_1 XI PA2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca2_2 XI PA2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca2_3 XI PA2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_0 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_1 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_2 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_3 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_4 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_5 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_6 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca3_7 XI PA3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_0 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_1 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_2 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_3 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_4 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_5 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_6 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_7 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_8 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_9 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_10 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_11 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_12 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_13 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_14 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca4_15 XI PA4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_0 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_1 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_2 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_3 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_4 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_5 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_6 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_7 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_8 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_9 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_10 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_11 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_12 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_13 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_14 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_15 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_16 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_17 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_18 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_19 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_20 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_21 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_22 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_23 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_24 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_25 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_26 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_27 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_28 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_29 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_30 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xca5_31 XI PA5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb0_0 XO PB0 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb1_0 XO PB1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb1_1 XO PB1 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb2_0 XO PB2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb2_1 XO PB2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb2_2 XO PB2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb2_3 XO PB2 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_0 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_1 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_2 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_3 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_4 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_5 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_6 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb3_7 XO PB3 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_0 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_1 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_2 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_3 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_4 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_5 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_6 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_7 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_8 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_9 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_10 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_11 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_12 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_13 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_14 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb4_15 XO PB4 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_0 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_1 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_2 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_3 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_4 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_5 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_6 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_7 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_8 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_9 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_10 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_11 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_12 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_13 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_14 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_15 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_16 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_17 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_18 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_19 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_20 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_21 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_22 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_23 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_24 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_25 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_26 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_27 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_28 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_29 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_30 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xcb5_31 XO PB5 sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385

* switches, gate at the trim bit's vddio level
* 0.42 um of nfet_01v8 per unit: 1.8 to 3.3 kohm, so the whole bank on adds under 4 ohm a pin
* to the series loss the crystal sees
xsa0 PA0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsa1 PA1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsa2 PA2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsa3 PA3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsa4 PA4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xsa5 PA5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46
xsb0 PB0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb1 PB1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsb2 PB2 T2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xsb3 PB3 T3 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xsb4 PB4 T4 VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02
xsb5 PB5 T5 VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.898 as=3.898 pd=27.46 ps=27.46

* plate holders
* An off unit's plate would float on the switch junction and pump itself up on the pin's swing.
* A weak pMOS whose gate is the same bit holds it at vdd, so every junction stays reverse-biased,
* and it is off with its unit on, so it draws no current. L 4 um gives 0.4 to 12 Mohm across corners,
* far above an 800 fF unit's 5 kohm at 39 MHz. A plate just opened recharges through its holder in
* 60 to 200 us at ss_cold, so the code is set before the oscillator starts.
* At 0.8 V with R_S 10 ohm the pin swings past both rails and the off plates' junctions conduct
* at the peaks by up to about 0.3 V, which costs a few ohm of series loss.
xha0 PA0 T0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha1 PA1 T1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha2 PA2 T2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha3 PA3 T3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha4 PA4 T4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xha5 PA5 T5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb0 PB0 T0 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb1 PB1 T1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb2 PB2 T2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb3 PB3 T3 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb4 PB4 T4 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhb5 PB5 T5 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sopxo_bank
