sopxo_buffer alone, fed with antiphase 39 MHz sines through its coupling capacitors
.param tper=25.641n
.param rsource=300
.param phase=0

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
xdut ba bb in inb vdd 0 nbias ncm pd pdb vddiob sopxo_buffer
cin in 0 16f
cinb inb 0 16f

* running: pd low, pdb and the i/o supply high, each through 1 kohm
rpd pd 0 1k
vpdb pdbd 0 {vddio}
rpdb pdbd pdb 1k
rvddio vddio vddiob 1k

* nbias and ncm from the reference resistor, its tap and the diode of sopxo_bias
xrref vddio ncm 0 sky130_fd_pr__res_high_po w=0.35 l=146.4
xrcm ncm nbias 0 sky130_fd_pr__res_high_po w=0.35 l=13.6
xmd nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* xi and xo, each behind its source impedance
* phase moves xo from exact antiphase, as the crystal's series resistance does in the oscillator
vxi xis 0 sin(0.3 0.3 {1/tper} 0 0 0)
vxo xos 0 sin(0.3 0.3 {1/tper} 0 0 {180 + phase})
rxi xis xi {rsource}
rxo xos xo {rsource}
cca xi ba 0.5p
ccb xo bb 0.5p

.control
set num_threads=1
save v(xis) v(xos) v(in) v(inb) v(vdd)
tran 20p 3.9u 0 20p
let half = v(vdd)[0] / 2

* 30 cycles after 3 us
* each cycle starts at a rising crossing of xis - xos, and the inb edge is taken after the falling crossing that follows it
let skew = 0
let cycle = 0
let start = 3u
while cycle < 30
  meas tran diff_rise when v(xis)=v(xos) rise=1 from=$&start
  meas tran in_rise when v(in)=$&half rise=1 from=$&diff_rise
  meas tran diff_fall when v(xis)=v(xos) fall=1 from=$&diff_rise
  meas tran inb_rise when v(inb)=$&half rise=1 from=$&diff_fall
  let skew = skew + (in_rise - diff_rise) - (inb_rise - diff_fall)
  let start = diff_fall
  let cycle = cycle + 1
end
let skew_ns = skew / cycle * 1e9
echo "buffer_skew_ns = $&skew_ns"
.endc
.end
