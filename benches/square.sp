sopxo squaring buffer and shifter alone, fed with sines at the crystal pins
.include spice/sopxo.spice
.param tper=25.641n
.param amplitude=0.3
.param phase=0

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xbias xi xi ng nbias ncm vddio 0 sopxo_bias
xbuffer ba bb in inb vdd 0 nbias ncm sopxo_buffer
xshifter in inb clk vddio 0 sopxo_shifter
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f
cwin in 0 5f
cwinb inb 0 5f
cwba ba 0 5f
cwbb bb 0 5f

* xi and xo about their dc, each behind a low source impedance onto its load capacitor
* phase moves xo from exact antiphase, as the crystal's series resistance does in the oscillator
vxi xis 0 sin(0.3 {amplitude} {1/tper} 0 0 0)
vxo xos 0 sin(0.3 {amplitude} {1/tper} 0 0 {180 + phase})
rxi xis xi 50
rxo xos xo 50
c1 xi 0 5p
c2 xo 0 5p
xcca xi ba sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8
xccb xo bb sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8

* duty over the last 15 of 30 periods, sliced as on the osc bench
bhigh high 0 v = 100 * min(1, max(0, (v(clk) - vddio / 2) / (vddio / 10) + 0.5))

.options method=trap
.control
set num_threads=1
save v(clk) v(high) v(in) v(inb) v(xi) v(xo) v(xbuffer.tail) i(vvdd)
tran 20p 769.23n 0 20p
meas tran square_duty_pct avg v(high) from=384.6n to=769.23n
meas tran in_high_v max v(in) from=384.6n to=769.23n
meas tran inb_high_v max v(inb) from=384.6n to=769.23n
meas tran tail_crossing_v find v(xbuffer.tail) when v(xi)=v(xo) rise=1 td=692.3n
meas tran vdd_current avg i(vvdd) from=384.6n to=769.23n
let buffer_ua = -vdd_current * 1e6
echo "square_duty_pct = $&square_duty_pct"
echo "in_high_v = $&in_high_v"
echo "inb_high_v = $&inb_high_v"
echo "tail_crossing_v = $&tail_crossing_v"
echo "buffer_ua = $&buffer_ua"
.endc
.end
