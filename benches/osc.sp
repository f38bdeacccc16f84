sopxo whole oscillator with the crystal preloaded
.include spice/sopxo.spice
.include build/ctrl/sopxo_ctrl_clock.spice
xdut xi xo clk ready en vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo_running

* enable high, and ready into a gate input
ven enin 0 {vddio}
ren enin en 1k
xready ready 0 0 vload vload readyout sky130_fd_sc_hd__inv_1
.include benches/oscillator.spice
.end
