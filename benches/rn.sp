sopxo negative resistance at 39 MHz
.include spice/sopxo.spice
.param rs=60
.param board=0
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
xdut xi xo clkraw pd vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo_analog
* pd low, as the ctrl holds it while running
rpd pd 0 1k
.include benches/trim_middle.spice
* crystal shunt capacitance
c0 xi xo 1.5p
* pads and board, off chip
cboardi xi 0 {board}
cboardo xo 0 {board}
* probe in place of the motional branch
iprobe xo xi dc 0 ac 1
.control
set num_threads=1
op
ac lin 1 39e6 39e6
let z = v(xi) - v(xo)
let rn = -real(z)
let x = imag(z)
* series-form load that the motional branch sees
let load = -1e12 / (2 * pi * 39e6 * x)
echo "rn_ohm = $&rn"
echo "x_ohm = $&x"
echo "load_pf = $&load"
.endc
.end
