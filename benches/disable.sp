sopxo disable, with the crystal running or with clk_raw frozen high
.include spice/sopxo.spice
.include build/ctrl/sopxo_ctrl.spice
.include build/ctrl/sopxo_ctrl_running.ic
.param rs=60
.param frozen=0
.param enfall=250n

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xdut xi xo clk ready en vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo

* en falls with a 1 ns edge through 1 kohm
ven enin 0 pwl(0 {vddio} {frozen ? 0.5u : enfall} {vddio} {frozen ? 0.501u : enfall + 1n} 0)
ren enin en 1k
xready ready 0 0 vload vload readyout sky130_fd_sc_hd__inv_1
.include benches/trim_middle.spice
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* crystal preloaded at its running current, or at rest with the shifter's latch set, which holds clk_raw high.
* The frozen run is long because xi then charges to vdd through rf onto c1, about 3 us per e-fold, so its
* last 0.2 us still read some tens of nanoamperes above the settled off current.
cx0 xi xo 1.5p
lm xi m1 5.55427m
vmot m1 m2 0
cm m2 m3 3f
rm m3 xo {rs}
.include benches/osc_preload.spice
bpre m1 xi i = (1 - {frozen}) * irun({vdd}, {vddio}, {rs}, temper) * max(0, 1 - time / 1p)
.ic v(xdut.xcore.xshifter.o)={frozen * vddio} v(xdut.xcore.xshifter.ob)=0
.ic v(xdut.xcore.xshifter.q)={frozen * vddio} v(xdut.xcore.xshifter.qb)={(1 - frozen) * vddio}

.csparam tstep={frozen ? 10n : 200p}
.csparam tstop={frozen ? 10u : 0.6u}
.options method=trap trtol=2 bypass=1
.control
set num_threads=1
save v(clk) v(ready) v(vddio) v(xdut.clk_raw) v(en) v(xdut.pd) i(vvdd) i(vvddio)
tran $&tstep $&tstop 0 $&tstep
let clk = v(clk)
let ready = v(ready)
let vddio = v(vddio)
let clkraw = v(xdut.clk_raw)
let en = v(en)
let pd = v(xdut.pd)
let isupply = -i(vvdd) - i(vvddio)
set wr_singlescale
set wr_vecnames
wrdata sequence.dat clk ready vddio clkraw en pd isupply
.endc
.end
