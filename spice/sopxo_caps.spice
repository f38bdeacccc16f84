.subckt sopxo_caps XI XO NG BA BB VSS
* fixed parts of c1 and c2
* 4.18 pF each, so that with the bank at its middle code each pin holds 5 pF
xc1 XI VSS sky130_fd_pr__cap_mim_m3_1 w=45.57 l=45.57
xc2 XO VSS sky130_fd_pr__cap_mim_m3_1 w=45.57 l=45.57
* gate coupling, 1 pF: ten times the nmos gate, so ng follows xi within 10 %
xcg XI NG sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
* buffer couplings, 0.5 pF each, one from each pin
xcca XI BA sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccb XO BB sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
.ends sopxo_caps
