tultank core: differential capacitance of the drawn core at 2.5 GHz, codes 0 and 15
.param vcm=0.5

* One core at code 0 and one at code 15, each with its tank nodes held at the common mode and driven
* differentially with 1 V of AC, so each tank node's source current gives the differential admittance.
xcore0 tankp0 tankn0 vss vss vss vss vss vss vss vss vss msb0 vdd vss tultank_core
xcore15 tankp15 tankn15 vdd vdd vdd vdd vss vss vss vss vss msb15 vdd vss tultank_core

* SUPPLY
vsupply vdd 0 {vdd}
vground vss 0 0

* TANK DRIVE
vp0 tankp0 0 dc {vcm} ac 0.5
vn0 tankn0 0 dc {vcm} ac 0.5 180
vp15 tankp15 0 dc {vcm} ac 0.5
vn15 tankn15 0 dc {vcm} ac 0.5 180

.control
set num_threads=1
ac lin 1 2.5g 2.5g
let c0 = -imag(i(vp0)) / (2 * pi * 2.5g) * 1e15
let c15 = -imag(i(vp15)) / (2 * pi * 2.5g) * 1e15
let span = c15 - c0
echo "c_code0_ff = $&c0"
echo "c_code15_ff = $&c15"
echo "span_ff = $&span"
.endc
.end
