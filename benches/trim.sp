sopxo load trim, reactance and negative resistance at every code
.include spice/sopxo.spice
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
xdut xi xo clkraw pd vdd vddio 0 trim0 trim1 trim2 trim3 trim4 trim5 sopxo_analog
* pd low, as the ctrl holds it while running
rpd pd 0 1k

* trim bits from vddio-level sources through 1 kohm, set by the loop below
vtrim0 tin0 0 0
vtrim1 tin1 0 0
vtrim2 tin2 0 0
vtrim3 tin3 0 0
vtrim4 tin4 0 0
vtrim5 tin5 0 0
rtrim0 tin0 trim0 1k
rtrim1 tin1 trim1 1k
rtrim2 tin2 trim2 1k
rtrim3 tin3 trim3 1k
rtrim4 tin4 trim4 1k
rtrim5 tin5 trim5 1k

* crystal shunt capacitance and the probe, as in the rn bench
c0 xi xo 1.5p
iprobe xo xi dc 0 ac 1

.control
set num_threads=1
op
let vio = v(vddio)
set level = "$&vio"
setplot const
let code = vector(64)
let rn = vector(64)
let x = vector(64)
let step = 0
while step < 64
  let rest = step
  let bit = 0
  while bit < 6
    let high = rest - 2 * floor(rest / 2)
    let drive = high * $level
    alter vtrim$&bit dc = $&drive
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  ac lin 1 39e6 39e6
  let z = v(xi) - v(xo)
  let r = -real(z)
  let i = imag(z)
  set rvalue = "$&r"
  set xvalue = "$&i"
  setplot const
  let rn[step] = $rvalue
  let x[step] = $xvalue
  let step = step + 1
end
setplot const
setscale code
set wr_singlescale
set wr_vecnames
wrdata trim.dat rn x
.endc
.end
