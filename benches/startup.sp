sopxo start-up after a 10 us ramp of both supplies
.include spice/sopxo.spice
.param rs=60

vvdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vvddio vddio 0 dc {vddio} pwl(0 0 10u {vddio})
vload vload 0 dc {vddio} pwl(0 0 10u {vddio})
xdut xi xo clk vdd vddio 0 sopxo
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* crystal at rest
cx0 xi xo 1.5p
lm xi m1 5.55427m
cm m1 m2 3f
rm m2 xo {rs}

.control
set num_threads=1
op
set xi_bias = "$&v(xi)"
set ng_bias = "$&v(xdut.xcore.ng)"
set binn_bias = "$&v(xdut.xcore.binn)"
set binp_bias = "$&v(xdut.xcore.binp)"
save v(xi) v(xdut.xcore.ng) v(xdut.xcore.binn) v(xdut.xcore.binp)
tran 2n 30u 0 2n
let xi = v(xi)
let ng = v(xdut.xcore.ng)
let binn = v(xdut.xcore.binn)
let binp = v(xdut.xcore.binp)
let xi_dc = 0 * time + $xi_bias
let ng_dc = 0 * time + $ng_bias
let binn_dc = 0 * time + $binn_bias
let binp_dc = 0 * time + $binp_bias
set wr_singlescale
set wr_vecnames
wrdata startup.dat xi ng binn binp xi_dc ng_dc binn_dc binp_dc
.endc
.end
