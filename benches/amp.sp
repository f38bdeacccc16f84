sopxo amplifier alone, negative resistance at 39 MHz
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
xdut xi xo ng vdd 0 sopxo_amp

* bias and loads as in the macro, from kit devices
xrf xi xo 0 sky130_fd_pr__res_high_po w=0.35 l=500.6
xrref vddio ncm 0 sky130_fd_pr__res_high_po w=0.35 l=146.4
xrcm ncm nbias 0 sky130_fd_pr__res_high_po w=0.35 l=13.6
xmd nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrg nbias ng 0 sky130_fd_pr__res_high_po w=0.35 l=1003
xcg xi ng sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3
xc1 xi 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc2 xo 0 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
c0 xi xo 1.5p

* probe in place of the motional branch
iprobe xo xi dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 39e6 39e6
let rn = -real(v(xi) - v(xo))
echo "amp_rn_ohm = $&rn"
.endc
.end
