* the preloaded crystal, the trim code, the clk load and the run, shared by the osc and sustain benches
.param rs=60
.param preload=1
.param ipre=0
.param code=32
.param cycles=200

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vload vload 0 {vddio}

* trim bits of the code, each from a vddio-level source through 1 kohm
vtrim0 tin0 0 {vddio * (code - 2 * floor(code / 2))}
vtrim1 tin1 0 {vddio * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2 tin2 0 {vddio * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3 tin3 0 {vddio * (floor(code / 8) - 2 * floor(code / 16))}
vtrim4 tin4 0 {vddio * (floor(code / 16) - 2 * floor(code / 32))}
vtrim5 tin5 0 {vddio * floor(code / 32)}
rtrim0 tin0 trim0 1k
rtrim1 tin1 trim1 1k
rtrim2 tin2 trim2 1k
rtrim3 tin3 trim3 1k
rtrim4 tin4 trim4 1k
rtrim5 tin5 trim5 1k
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

.csparam crystal_rs={rs}
* 60 settling cycles, the measured ones and two to spare
* A 200 ps step slows the crystal by 191 ppm under the trapezoidal rule, which sopxo.clock takes out from the
* record's steps. trtol 2 shortens the steps at CLK's edges, and bypass skips devices whose voltages have not
* moved. Against 150 ps with trtol 1 and no bypass (extracted, tt, R_S 60 ohm) this moves duty by up to 0.24
* point, power by 0.4 uW, growth by 0.13 ohm and the corrected frequency by 0.03 ppm, in 60 % of the time.
.csparam tstop={(60+cycles+2)/39e6}
.options method=trap trtol=2 bypass=1
.control
set num_threads=1
save v(clk) v(vdd) i(vmot) i(vvdd) i(vvddio) v(vddio) v(xi)
tran 200p $&tstop 0 200p
let clk = v(clk)
let imot = i(vmot)
let pwr = -v(vdd) * i(vvdd) - v(vddio) * i(vvddio)
let vddio = v(vddio)
let xi = v(xi)
let pdrive = crystal_rs * imot * imot
set wr_singlescale
set wr_vecnames
wrdata osc.dat clk imot pwr vddio xi pdrive
.endc
