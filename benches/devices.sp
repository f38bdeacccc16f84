device operating points
.param vdd=0.6
vd n1 0 {vdd}
vg g1 0 0.6
xn1 n1 g1 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.control
set num_threads=1
op
let id = -i(vd)
print id
echo "idn = $&id"
.endc
.end
