.subckt sopxo_buffer BA BB IN INB VDD VSS NBIAS NCM PD PDB VDDIO

* One unit is the current of a 2 um by 0.5 um nfet_01v8_lvt at nbias, the reference current of sopxo_bias.
* Mismatch figures are one sigma from the kit's threshold spread (13.9 mV um for pfet_01v8_lvt), in weak inversion.

* input bias
* both gates sit at ncm, 90 to 125 mV above nbias, through matched resistors, so the signal currents cancel at ncm
* 640 kohm with the 0.5 pF couplings: 0.5 MHz corner
xrba NCM BA VSS sky130_fd_pr__res_high_po w=0.35 l=689.23
xrbb NCM BB VSS sky130_fd_pr__res_high_po w=0.35 l=689.23

* input pair, xi against xo
* 4 um by 0.5 um a side at two units: 5.5 mV sigma of offset, 0.08 ns of high time at the crossing slope
xm1 A BA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 B BB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 A BA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 B BB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, four units of the nbias mirror
* the raised gate common mode leaves tail 75 to 120 mV above vss at the crossings, at the edge of saturation,
* and each first-stage falling edge is driven by the whole tail less one load, two units
xt1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt4 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load bias, one unit into a pmos diode
* 30 um: pb sits at 0.145 V at ss_cold and 0.10 V at sf_cold, where the unit is at the edge of saturation
xu PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 PB PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb2 PB PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb3 PB PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads, two units each, half the tail
* 60 um a side: 3.0 mV of threshold sigma, 10 % of a load's current in weak inversion
xla1 A PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla2 A PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla3 A PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla4 A PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla5 A PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla6 A PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb1 B PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb2 B PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb3 B PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb4 B PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb5 B PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb6 B PB VDD NW sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drivers
* The rising edge of in and inb is the one that counts, and at ss_cold its pmos runs in weak inversion, where
* threshold spread moves current by tens of percent. 12.6 um brings the high-time sigma of the chains to
* 0.48 ns at ss_cold and 0.14 ns at tt (30 seeds), and lifts in and inb to the full core supply against the
* aligner, where 2.1 um left them at 0.53 V at sf_cold.
xdan IN A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdap IN A VDD NW sky130_fd_pr__pfet_01v8_lvt w=12.6 l=0.35 ad=3.654 as=3.654 pd=25.78 ps=25.78
xdbn INB B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdbp INB B VDD NW sky130_fd_pr__pfet_01v8_lvt w=12.6 l=0.35 ad=3.654 as=3.654 pd=25.78 ps=25.78

* aligner
* Cross-coupled and far weaker than the drivers, it only finishes the fall of the output that the other
* chain's slower rising first-stage edge would leave late. With the crystal at rest in and inb stay still,
* at levels that depend on the corner, so CLK's level at rest is not defined.
xlan INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlap INB IN VDD NW sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98
xlbn IN INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlbp IN INB VDD NW sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98

* well bias
* The pmos wells sit on vdd while running and on vddio while off, where 1.2 V of reverse body bias cuts the
* leakage of the lvt pmos, 45 nA/um at ff_hot with the well on vdd, about a hundredfold. Sources stay on vdd,
* so nothing is in series with the buffer's supply. xwr is an nmos on pdb, because it then gets the full
* vddio drive, about 1 kohm.
xwr NW PDB VDD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwo NW PDB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down state
* With the tail off both first-stage outputs would float up on the loads' leakage, and the drivers and the
* aligner would then fight. pd holds b low and pdb holds a high, so in rests low, inb high and the shifter resets.
xpda A PDB VDD NW sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdb B PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends sopxo_buffer
