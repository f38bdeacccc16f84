* bench crystal ringing down into 5.5 pF, the load at which it runs at 39.000 MHz
.param step=50p
.csparam tstep={step}
lm a m1 5.55427m ic=1m
vmot m1 m2 0
cm m2 m3 3f
rm m3 b 60
cload b a 5.5p
rtie b 0 1
.options method=trap
.control
set num_threads=1
tran $&tstep 3.2u 0 $&tstep uic
let imot = i(vmot)
* a clock sliced from the motional current, so that the oscillator bench's measurement runs whole
let clk = 1.8 * (imot gt 0)
let pwr = 0 * imot
let pdrive = 0 * imot
let vddio = 0 * imot + 1.8
set wr_singlescale
set wr_vecnames
wrdata ringdown.dat clk imot pwr vddio pdrive
.endc
.end
