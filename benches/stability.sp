sopxo bias-loop stability
.include spice/sopxo.spice
.param rs=60

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xdut xi xo xf clkraw pd vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo_core
rpd pd 0 1k
.include benches/trim_middle.spice
* a kit buffer's input in the place of the ctrl
xload clkraw 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* loop broken in series with rf at its xo end, where the impedance looking back is far below rf
vbreak xf xo dc 0 ac 1

* crystal
cx0 xi xo 1.5p
lm xi m1 5.55427m
cm m1 m2 3f
rm m2 xo {rs}

.control
set num_threads=1
op
ac dec 40 1 30meg
let loop = -v(xo) / v(xf)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac amp_ugf when loop_mag=1 fall=1
meas ac amp_phase find loop_phase at=amp_ugf
let amp_pm = 180 + amp_phase
echo "amp_ugf_hz = $&amp_ugf"
echo "amp_pm_deg = $&amp_pm"
.endc
.end
