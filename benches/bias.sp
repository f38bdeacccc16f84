sopxo bias alone, reference current and mirror level
vvddio vddio 0 {vddio}
vxi xi 0 {vdd / 2}
xdut xi xi ng nbias ncm pd pdb vddio 0 sopxo_bias

* pd low, as when running
rpd pd 0 1k

* amplifier gate load, 24 um by 0.5 um
cng ng 0 100f

.control
set num_threads=1
op
let iref = -i(vvddio) * 1e6
let nbias = v(nbias)
echo "iref_ua = $&iref"
echo "nbias_v = $&nbias"
.endc
.end
