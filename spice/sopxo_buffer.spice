.subckt sopxo_buffer BA BB IN INB VDD VSS NBIAS

* input bias
* both gates sit at nbias through matched resistors, so the signal currents cancel at nbias
* 640 kohm with the 0.5 pF couplings: 0.5 MHz corner
xrba NBIAS BA VSS sky130_fd_pr__res_high_po w=0.35 l=689.23
xrbb NBIAS BB VSS sky130_fd_pr__res_high_po w=0.35 l=689.23

* input pair, xi against xo
* small on purpose: xo is not exactly antiphase to xi, so the common mode still slews at each crossing, and
* the current it takes to move the tail node must stay small against the tail current.
* 4 um by 0.5 um a side: 5.5 mV sigma of offset, 0.08 ns of high time at 0.55 V of difference swing
xm1 A BA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm2 B BB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3 A BA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 B BB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, two units of the nbias mirror
xt1 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xt2 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load bias, one unit into a pmos diode
* 30 um keeps pb above 0.15 V at ss_cold, so the unit stays saturated
xu PB NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb3 PB PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* loads, one unit each
* the side that takes the whole tail falls with one unit, the other rises with one unit.
* 30 um a side: 4.3 mV sigma, about 5 mV of equivalent input offset between the two loads
xla1 A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla2 A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xla3 A PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb1 B PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb2 B PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlb3 B PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* drivers
* each drives one shifter pull-down, 16 fF with its limiter
xdan IN A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdap IN A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78
xdbn INB B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdbp INB B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.1 l=0.35 ad=0.609 as=0.609 pd=4.78 ps=4.78

* aligner
* a third of the drivers, so the first driver to move flips both outputs. Each pair of in and inb edges then
* follows the falling first-stage edge of one chain, and the slow rising edge of the other no longer counts.
xlan INB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlap INB IN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98
xlbn IN INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlbp IN INB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends sopxo_buffer
