tultank sense block: sensor path series resistance at 2.5 GHz with TEST low
.param vcm=0.45 test=0 electrode=200f

* The whole circuit holds the tank's common mode at 0.39 to 0.51 V over the corners. The coupling
* capacitor and the electrode block its DC, so the switch channel sits at its own bias.
xsense tankp tankn sensp test vdd 0 tultank_sense

* SUPPLY AND TEST
vsupply vdd 0 {vdd}
vtest test 0 {test * vdd}

* TANK DRIVE
vtankp tankp 0 dc {vcm} ac 0.5
vtankn tankn 0 dc {vcm} ac 0.5 180

* ELECTRODE
* The bench's baseline of 200 fF, in series with 10 ohm from SENSP to the TANKN net.
cbase sensp electrode {electrode}
relectrode electrode probe 10
vprobe probe tankn 0

.options klu
.control
set num_threads=1

* SENSOR PATH, TEST LOW
ac lin 1 2.5g 2.5g
let omega = 2 * pi * 2.5g
let path = (v(tankp) - v(tankn)) / i(vprobe)
let r_series = real(path) - 10
let c_path = 1e12 / (-omega * imag(path) - 1 / 200f)
let c_tankp = imag((-i(vtankp) - i(vprobe)) / v(tankp)) / omega * 1e15
echo "r_series_ohm = $&r_series"
echo "c_path_pf = $&c_path"
echo "c_tankp_ff = $&c_tankp"

* ELECTRODE UNDER TEST
* The differential capacitance across the tank with the reference in, at 200 and 400 fF of electrode.
alterparam test = 1
reset
ac lin 1 2.5g 2.5g
let omega = 2 * pi * 2.5g
let low = imag((i(vtankn) - i(vtankp)) / 2 / (v(tankp) - v(tankn))) / omega
alterparam electrode = 400f
reset
ac lin 1 2.5g 2.5g
let omega = 2 * pi * 2.5g
let high = imag((i(vtankn) - i(vtankp)) / 2 / (v(tankp) - v(tankn))) / omega
let test_electrode = (high - ac2.low) * 1e15
echo "test_electrode_ff = $&test_electrode"
.endc
.end
