tultank model sense: the sense block with the electrode, in normal mode and under TEST
* models.inc holds the corner's models and parameters, cells.inc the blocks and run.inc freq, amp and csens.
.include models.inc
.include cells.inc
.include run.inc

xsense tankp tankn sensp test vdd 0 tultank_sense
vsupply vdd 0 {vdd}
vtest test 0 {test*vdd}
.param test=0

* ELECTRODE
* As the bench's: 200 fF of baseline plus the sensor, in series with 10 ohm, to the TANKN net.
cbase sensp electrode 200f
csensor sensp electrode {max(csens, 1e-18)}
relectrode electrode probe 10
vprobe probe tankn 0

* TANK DRIVE
vtankp tankp 0 sin(0.5 {amp/2} {freq})
vtankn tankn 0 sin(0.5 {amp/2} {freq} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* NORMAL MODE
save v(tankp) v(tankn) i(vtankp) i(vtankn) i(vprobe)
tran 1p 6n 2n 1p
wrdata sense_normal.txt v(tankp) v(tankn) i(vtankp) i(vtankn) i(vprobe)
destroy all

* TEST MODE
alterparam test = 1
reset
save v(tankp) v(tankn) i(vtankp) i(vtankn) i(vprobe)
tran 1p 6n 2n 1p
wrdata sense_test.txt v(tankp) v(tankn) i(vtankp) i(vtankn) i(vprobe)
.endc
.end
