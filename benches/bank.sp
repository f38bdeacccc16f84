sopxo_bank alone, supply power at the middle trim code
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}

* middle code 100000: T5 at vddio level, the other bits low
xdut xi xo 0 0 0 0 0 vddio vdd 0 sopxo_bank

* pins held at half the core supply, near where the amplifier biases them
vxi xi 0 {vdd / 2}
vxo xo 0 {vdd / 2}

* power from both supplies: the holders and the off switches' leakage, and the gate leakage of T5
.control
set num_threads=1
op
let power = -(v(vdd) * i(vvdd) + v(vddio) * i(vvddio)) * 1e6
echo "bank_power_uw = $&power"
.endc
.end
