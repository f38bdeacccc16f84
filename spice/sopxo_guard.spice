.subckt sopxo_guard EN ON ON_HOLD VDD VDDIO VSS
* en inverted
xenp ENB EN VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* i/o supply sense
* A pmos and an nmos threshold in series draw almost nothing until vddio passes about 1 V, and xdg copies their
* current into the detector below. The stack stays on with en low, because g charges its large mirror gate
* slowly, and a stack switched by en would delay every enable by several microseconds.
xsp G G VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn G G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* core-present and i/o detector
* det is high while en is high and either rail is short: xdn needs the core rail and xdg the i/o sense's current,
* against the weak pull-up xdp, whose gate on vss keeps its drive whatever the core rail does. xde switches it
* off with en low, so that the detector draws nothing then, and xdo holds det low.
xde DS ENB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp1 DP1 VSS DS VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp2 DP2 VSS DP1 VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp3 DP3 VSS DP2 VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp4 DP4 VSS DP3 VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp5 DP5 VSS DP4 VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp6 DET VSS DP5 VDDIO sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn DET VDD DM VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdg DM G VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdo DET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* on = en and both rails present, a nor of det and enb
xop1 OS DET VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop2 ON ENB OS VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xon1 ON DET VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon2 ON ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonbp ONB ON VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonbn ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold-off
* h follows on up at once and falls through rh onto the gate capacitor ch after on falls:
* 1 Mohm and about 0.9 pF cross the inverter's threshold after about 0.8 us
xhp H ONB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhn HS ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrh H HS VSS sky130_fd_pr__res_high_po w=0.35 l=1003
xch VSS H VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long devices, because h passes the first threshold slowly
xh1p HB H VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh1n HB H VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh2p ON_HOLD HB VDDIO VDDIO sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh2n ON_HOLD HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sopxo_guard
