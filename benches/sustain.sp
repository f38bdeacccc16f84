sopxo amplifier and crystal with the crystal preloaded, for its net growth
.include spice/sopxo.spice
* The growth of the motional current depends on the analog blocks alone, so the ctrl is left out and pd is held
* low as it holds it while running. The shifter's output drives the kit buffer of the shared part.
xdut xi xo clk pd vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo_analog
rpd pd 0 1k
.include benches/oscillator.spice
.end
