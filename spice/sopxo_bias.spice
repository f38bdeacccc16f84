.subckt sopxo_bias XI XO NG NBIAS NCM PD PDB VDDIO VSS
* feedback resistor, 500 kohm at tt
xrf XI XO VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
* reference from vddio
* 160 kohm: about 1.2 V across it sets 7.5 uA, so vddio and threshold spread move it little.
* fast devices with high resistors at 70 C and vddio 1.62 V give the least current, and this value keeps r_n above 200 ohm there
xrref REF NCM VSS sky130_fd_pr__res_high_po w=0.35 l=146.4
* tap for the buffer's input common mode
* 13.6 of the 160 kohm: ncm sits 0.085 x (vddio - nbias) above nbias, 90 to 125 mV, which lifts the buffer's tail
* to the edge of saturation. A larger tap breaks the buffer at sf_cold, because its first stage switches through the
* tail's triode drop.
xrcm NCM NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=13.6
xmd NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate bias of the amplifier nmos
* 1 Mohm with cg of 1 pF: 160 kHz corner, 1 us settling
xrg NBIAS NG VSS sky130_fd_pr__res_high_po w=0.35 l=1003

* power-down
* 4 um drops about 6 mV, which lowers the reference current by 0.6 % at most
xsw REF PD VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnbias NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xng NG PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pdb for the buffer's core-side pull-up
xpdp PDB PD VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sopxo_bias
