sopxo whole oscillator with the crystal preloaded
.include spice/sopxo.spice
.param rs=60
.param preload=1
.param ipre=0

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xdut xi xo clk vdd vddio 0 sopxo
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* butterworth-van dyke crystal, 39.000 MHz with a 4 pF load
* lm = 1 / ((2 pi 39 MHz)^2 cm (c0 + 4p) / (cm + c0 + 4p)); sopxo.clock gets the same value
cx0 xi xo 1.5p
lm xi m1 5.55427m
vmot m1 m2 0
cm m2 m3 3f
rm m3 xo {rs}

* preload of the motional current
* the source carries ipk through lm in the operating point and opens within 1 ps, so the crystal
* starts at that current. irun is the running current by supply, rs and temperature, which tells
* the three corners apart (doc/amplitude.md).
.include benches/osc_preload.spice
bpre m1 xi i = ({ipre} > 0 ? {ipre} : {preload} * irun({vdd}, {vddio}, {rs}, temper)) * max(0, 1 - time / 1p)

.options method=trap
.control
set num_threads=1
save v(clk) v(vdd) i(vmot) i(vvdd) i(vvddio) v(vddio) v(xi)
tran 50p 5.692u 0 50p
let clk = v(clk)
let imot = i(vmot)
let pwr = -v(vdd) * i(vvdd) - v(vddio) * i(vvddio)
let vddio = v(vddio)
let xi = v(xi)
set wr_singlescale
set wr_vecnames
wrdata osc.dat clk imot pwr vddio xi
.endc
.end
