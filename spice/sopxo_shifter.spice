.subckt sopxo_shifter IN INB CLK VDDIO VSS
* pull-downs
* l 0.5 sits about 0.1 V lower in threshold than l 0.15 (halo implant). At ss_cold with 0.6 V in they run in weak
* inversion, so their threshold spread sets the contention time, and w 8 shortens that time and its spread.
xnb OB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn O INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* current limiters
* The gate is on the input of the same half. With that input high the limiter sees only vddio - vdd and stays
* well under the pull-down current, and with it low the pull-up gets full drive. l 2 halves the contention current
* of l 1, and the slower pull-up it leaves is in strong inversion, where its spread is small.
xlb OB IN MOB VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl O INB MO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair
* twice the limiter width at minimum length, so the limiter alone sets the contention current
xpb MOB O VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp MO OB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* nor latch
* O rising sets it and OB rising resets it. Both edges of CLK then wait for the slow pull-up of one half
* through its limiter, so that delay cancels out of the duty cycle. In the short window with both halves low it holds.
xqp1 QS OB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqp2 Q QB QS VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xqn1 Q OB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xqn2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp1 RS O VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrp2 QB Q RS VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrn1 QB O VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrn2 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk driver
* a few femtofarads of clkbuf_4 input, so one small inverter is enough
xop CLK QB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon CLK QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends sopxo_shifter
