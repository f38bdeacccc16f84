sopxo start-up after a 10 us ramp of both supplies
.include spice/sopxo.spice
.include build/ctrl/sopxo_ctrl_clock.spice
.param rs=60

vvdd vdd 0 pwl(0 0 10u {vdd})
vvddio vddio 0 pwl(0 0 10u {vddio})
vload vload 0 pwl(0 0 10u {vddio})
xdut xi xo clk ready en vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo_running

* enable held high through the ramp, as the specification's start-up takes it
ven enin 0 pwl(0 0 10u {vddio})
ren enin en 1k
xready ready 0 0 vload vload readyout sky130_fd_sc_hd__inv_1

* trim at its middle code, 100000, through 1 kohm from sources that ramp with vddio
vtrim5 tin5 0 pwl(0 0 10u {vddio})
rtrim5 tin5 trim5 1k
rtrim4 trim4 0 1k
rtrim3 trim3 0 1k
rtrim2 trim2 0 1k
rtrim1 trim1 0 1k
rtrim0 trim0 0 1k
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* butterworth-van dyke crystal at rest, as in the osc bench
cx0 xi xo 1.5p
lm xi m1 5.55427m
vmot m1 m2 0
cm m2 m3 3f
rm m3 xo {rs}

.options method=trap bypass=1
.control
set num_threads=1
save v(xi) v(xdut.xcore.ng) v(xdut.xcore.ba) v(xdut.xcore.bb) v(clk) v(vddio) i(vmot) v(xdut.clk_raw)
tran 5n 30u 0 5n
let xi = v(xi)
let ng = v(xdut.xcore.ng)
let ba = v(xdut.xcore.ba)
let bb = v(xdut.xcore.bb)
let imot = i(vmot)
let clk = v(clk)
let vddio = v(vddio)
let clkraw = v(xdut.clk_raw)
set wr_singlescale
set wr_vecnames
wrdata startup.dat xi ng ba bb imot clk vddio clkraw
.endc
.end
