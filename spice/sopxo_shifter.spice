.subckt sopxo_shifter IN INB CLK PD VDDIO VSS
* pull-downs
* l 0.5 sits about 0.1 V lower in threshold than l 0.15 (halo implant), and w 4 sinks about 6 uA at ss_cold, 0.6 V in
xnb OB IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn O INB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* current limiters
* The gate is on the input of the same half. With that input high the limiter sees only vddio - vdd and stays
* well under the pull-down current (2.5 against 6 uA at ss_cold, 1.98 V), and with it low the pull-up gets full drive.
xlb OB IN MOB VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xl O INB MO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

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

* reset
* pd pulls o low, so the latch resets and clk stays low even with the core rail down; xrsb only balances ob
xrs O PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsb OB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk driver
* a few femtofarads of clkbuf_4 input, so one small inverter is enough
xop CLK QB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon CLK QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends sopxo_shifter
