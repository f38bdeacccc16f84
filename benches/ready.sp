sopxo ready rising, the crystal running and the counter four edges short
.include spice/sopxo.spice
.include build/ctrl/sopxo_ctrl.spice
.include build/ctrl/sopxo_ctrl_short.ic
.param rs=60

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xdut xi xo clk ready en vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo

ven enin 0 {vddio}
ren enin en 1k
xready ready 0 0 vload vload readyout sky130_fd_sc_hd__inv_1
.include benches/trim_middle.spice
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* crystal preloaded at its running current, as in the osc bench
cx0 xi xo 1.5p
lm xi m1 5.55427m
vmot m1 m2 0
cm m2 m3 3f
rm m3 xo {rs}
.include benches/osc_preload.spice
bpre m1 xi i = irun({vdd}, {vddio}, {rs}, temper) * max(0, 1 - time / 1p)

.options method=trap trtol=2 bypass=1
.control
set num_threads=1
save v(clk) v(ready) v(vddio) v(xdut.clk_raw)
tran 200p 400n 0 200p
let clk = v(clk)
let ready = v(ready)
let vddio = v(vddio)
let clkraw = v(xdut.clk_raw)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat clk ready vddio clkraw
.endc
.end
