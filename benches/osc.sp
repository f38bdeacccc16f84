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
* starts at that current. Running amplitude fitted from make amplitude (doc/amplitude.md),
* by supply, rs and temperature, which tells the three corners apart.
.func irun(v, d, r, t) = 1e-3 * (t < 13.5 ? (0.8119 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6614 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8308 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.6675 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2454 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.9569 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2564 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.9615 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50) : (t < 48.5 ? (0.7984 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6490 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.8121 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.6511 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.2255 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.9040 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.2334 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.9039 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50) : (0.7921 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.6017 * (0.8 - v) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 0.7944 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.5994 * (0.8 - v) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50 + 1.1901 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (60 - r) / 50 + 0.8194 * (v - 0.6) / 0.2 * (1.98 - d) / 0.36 * (r - 10) / 50 + 1.1918 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (60 - r) / 50 + 0.8116 * (v - 0.6) / 0.2 * (d - 1.62) / 0.36 * (r - 10) / 50)))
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
