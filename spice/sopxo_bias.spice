.subckt sopxo_bias XI XO NG NBIAS NCM VDDIO VSS
* feedback resistor, 500 kohm at tt
xrf XI XO VSS sky130_fd_pr__res_high_po w=0.35 l=500.6
* reference from vddio
* 160 kohm: about 1.2 V across it sets 7.5 uA, so vddio and threshold spread move it little.
* fast devices with high resistors at 70 C and vddio 1.62 V give the least current, and this value keeps r_n above 200 ohm there
xrref VDDIO NCM VSS sky130_fd_pr__res_high_po w=0.35 l=146.4
* tap for the buffer's input common mode
* 13.6 of the 160 kohm: ncm sits 0.085 x (vddio - nbias) above nbias, 90 to 125 mV, which lifts the buffer's tail
* to the edge of saturation. A larger tap breaks the buffer at sf_cold, because its first stage switches through the
* tail's triode drop.
xrcm NCM NBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=13.6
xmd NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate bias of the amplifier nmos
* 1 Mohm with cg of 1 pF: 160 kHz corner, 1 us settling
xrg NBIAS NG VSS sky130_fd_pr__res_high_po w=0.35 l=1003
.ends sopxo_bias
