sopxo enable with both rails up and the crystal at rest
.include spice/sopxo.spice
.include build/ctrl/sopxo_ctrl.spice
.param rs=60

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xdut xi xo clk ready en vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo

* en rises after 1 us of the off state, with a 1 ns edge through 1 kohm
ven enin 0 pwl(0 0 1u 0 1.001u {vddio})
ren enin en 1k
xready ready 0 0 vload vload readyout sky130_fd_sc_hd__inv_1
.include benches/trim_middle.spice
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* crystal at rest
cx0 xi xo 1.5p
lm xi m1 5.55427m
vmot m1 m2 0
cm m2 m3 3f
rm m3 xo {rs}

.options method=trap bypass=1
.control
set num_threads=1
save v(xi) v(xdut.xcore.ng) v(clk) v(ready) v(vddio) v(xdut.pd) v(xdut.clk_raw) v(en)
tran 5n 14u 0 5n
let xi = v(xi)
let ng = v(xdut.xcore.ng)
let clk = v(clk)
let ready = v(ready)
let vddio = v(vddio)
let pd = v(xdut.pd)
let clkraw = v(xdut.clk_raw)
let en = v(en)
let half = vddio[0] / 2
meas tran en_rise when en=$&half rise=1
meas tran pd_fall when pd=$&half fall=1
let pd_delay = (pd_fall - en_rise) * 1e9
echo "wake_pd_ns = $&pd_delay"
set wr_singlescale
set wr_vecnames
wrdata enable.dat xi ng clk ready vddio pd clkraw en
.endc
.end
