sopxo negative resistance at 39 MHz
.include spice/sopxo.spice
.param rs=60
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
xdut xi xo clk vdd vddio 0 sopxo
* crystal shunt capacitance
c0 xi xo 1.5p
* probe in place of the motional branch
iprobe xo xi dc 0 ac 1
.control
set num_threads=1
op
ac lin 1 39e6 39e6
let z = v(xi) - v(xo)
let rn = -real(z)
echo "rn_ohm = $&rn"
.endc
.end
