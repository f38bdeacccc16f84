.subckt sopxo_buffer binn binp in inb vdd vss nbias

* split-biased input stage
xrbn nbias binn vss sky130_fd_pr__res_high_po w=0.35 l=689.23 $ 640k, 0.5 MHz corner with the 0.5 pF coupling
xrbp ctrl binp vss sky130_fd_pr__res_high_po w=0.35 l=344.62 $ 320k, keeps the loop pole near 1 MHz
xmn1 amp binn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 0.75 i_ref at the nbias level
xmp1 amp binp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide so ctrl stays above 0.15 V at ss_cold

* in path, three inversions
xi2n lag1 amp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on amp
xi2p lag1 amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balanced with the nfet at 0.6 V
xia1n lag2 lag1 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 2.5 into the driver
xia1p lag2 lag1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balanced
xia2n in lag2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 15 fF shifter input
xia2p in lag2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ balanced

* inb path, two inversions
xib1n lead amp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.5 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ larger than i2 to drive the driver alone
xib1p lead amp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=0.35 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ balanced
xib2n inb lead vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ same as the in driver
xib2p inb lead vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.7 l=0.35 ad=0.493 as=0.493 pd=3.98 ps=3.98 $ same as the in driver

* output aligner
xlan inb in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 of the driver so it can be overdriven
xlap inb in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ balanced
xlbn in inb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xlan
xlbp in inb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.7 l=0.35 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as xlap

* duty pump
* the source is always on and the sink, twice as strong, is on while inb is low. ctrl rests where the
* charge balances at the sink gates, which is not exactly clk's duty: the skew left by the aligner is outside the loop.
xmf pref nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA reference
xmr pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pref near ctrl so the mirrors see similar v_ds
xmu ctrl pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1.2x trims the switching offset at tt
xmd1 ctrl sink vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xmf
xmd2 ctrl sink vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xmf

* the sink gate swings between vss and nbias, because a series switch has no headroom at 0.6 V
xmgp sink inb nbias vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast edges on the short sink gates
xmgn sink inb vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xmgp

* loop capacitance
xcn vss ctrl vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ covers ctrl near vdd
xcp vdd ctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ covers ctrl near vss

.ends
