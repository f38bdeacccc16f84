.subckt sopxo_caps XI XO NG BIN VSS
* load capacitors c1 and c2, 5 pF each
xc1 XI VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc2 XO VSS sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
* gate coupling, 1 pF: ten times the nmos gate, so ng follows xi within 10 %
xcg XI NG sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* buffer coupling
xcc XI BIN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends sopxo_caps
