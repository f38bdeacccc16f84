sopxo_shifter alone, driven with complementary core-level edges
.param tper=25.641n
.param tedge=1n
.param rdrive=3k

vvddio vddio 0 {vddio}
vload vload 0 {vddio}
xdut in inb clk pd vddio 0 sopxo_shifter
xload clk 0 0 vload vload clkout sky130_fd_sc_hd__clkbuf_4
cout clkout 0 10f

* pd low, as when running
rpd pd 0 1k

* core inverter outputs
* the flat part is one edge shorter than half a period, so each input spends exactly half of it above vdd/2
vin ind 0 pulse(0 {vdd} 2n {tedge} {tedge} {tper/2-tedge} {tper})
vinb inbd 0 pulse({vdd} 0 2n {tedge} {tedge} {tper/2-tedge} {tper})
rin ind in {rdrive}
rinb inbd inb {rdrive}

* duty over 30 whole periods after 8 to settle
* a window of whole periods makes the mean of the sliced clock the duty cycle, whatever its phase.
* The slicer is a ramp 10 % of vddio wide rather than a step, so that its mean does not depend on
* where the time steps fall against the edges. Parameters go in bare, because braces in a B-source
* expression are pasted in as text without parentheses.
bhigh high 0 v = 100 * min(1, max(0, (v(clk) - vddio / 2) / (vddio / 10) + 0.5))
.meas tran shifter_duty_pct avg v(high) from={8*tper} to={38*tper}

.control
set num_threads=1
save v(clk) v(high)
tran 5p 1u 0 20p
.endc
.end
