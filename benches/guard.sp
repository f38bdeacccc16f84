sopxo_guard alone, enable edges, core-present and i/o trips, supply ramp and supply currents
vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
xdut en on on_hold vdd vddio 0 sopxo_guard

* en as a fraction of vddio, so that it stays tied to vddio while the i/o supply moves
ven ensel 0 dc 0 pulse(0 1 1u 1n 1n 2u 20u)
ben en 0 v = v(vddio) * v(ensel)

* wire and the ctrl's inputs
con on 0 10f
conhold on_hold 0 10f

* on as a fraction of vddio, for the ramp
bratio ratio 0 v = v(on) / max(v(vddio), 0.1)

.control
set num_threads=1
save v(en) v(on) v(on_hold) v(vddio) v(vdd) v(ratio) i(vvddio) i(vvdd)

* en high from 1 to 3 us
tran 1n 10u
let half = v(vddio)[0] / 2
meas tran en_rise when v(en)=$&half rise=1
meas tran hold_rise when v(on_hold)=$&half rise=1
meas tran on_fall when v(on)=$&half fall=1
meas tran hold_fall when v(on_hold)=$&half fall=1
let rise_ns = (hold_rise - en_rise) * 1e9
let holdoff_ns = (hold_fall - on_fall) * 1e9
echo "guard_rise_ns = $&rise_ns"
echo "guard_holdoff_ns = $&holdoff_ns"

* currents with en low, then high
op
let off_ua = -(i(vvddio) + i(vvdd)) * 1e6
echo "guard_off_ua = $&off_ua"
let high = v(vddio)
let core = v(vdd)
set io_level = $&high
set core_level = $&core
alter ven dc = 1
op
let on_ua = -i(vvddio) * 1e6
echo "guard_on_ua = $&on_ua"

* core supply at which on rises
dc vvdd 0 0.8 0.005
let half = v(vddio)[0] / 2
meas dc trip when v(on)=$&half rise=1
echo "guard_trip_v = $&trip"

* i/o supply at which on rises, en tied to vddio
* on follows the rail at the very bottom of the sweep, where nothing works, so the last rising crossing is the trip
alter vvdd dc = $core_level
dc vvddio 0.3 2.0 0.005
let above = v(on) - v(vddio) / 2
meas dc io_trip when above=0 rise=last
echo "guard_io_trip_v = $&io_trip"

* both rails ramped together from 0 in 10 us, en tied to vddio
* the window starts at 1.3 V, where the kit's slowest cell views (ss at 1.28 V) say the registers work
alter @ven[pulse] = [ 1 1 0 1n 1n 1 2 ]
alter vvddio dc = 0
alter vvdd dc = 0
alter @vvddio[pwl] = [ 0 0 10u $io_level ]
alter @vvdd[pwl] = [ 0 0 10u $core_level ]
tran 10n 10u
meas tran window_start when v(vddio)=1.3 rise=1
meas tran window_end when v(vddio)=1.45 rise=1
meas tran ramp_reset max v(ratio) from=window_start to=window_end
echo "guard_ramp_reset = $&ramp_reset"
.endc
.end
