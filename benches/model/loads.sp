tultank model loads: the macro's top level without the core and the sense block, driven at the tank and CT
* models.inc holds the corner's models and parameters, cells.inc the blocks, loads.inc the top level
* with its core and sense block taken out, its instance and a probe in each block's tank and CT pins,
* and run.inc freq, amp and cm.
.include models.inc
.include cells.inc
.include loads.inc
.include run.inc

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* REFERENCE CURRENT
vrefsupply refsupply 0 {vdd}
iref refsupply iref {iref}
rrefsource refsupply iref 1meg

* DIVOUT LOAD
xnextcell nextcell divout vdd 0 sg13g2_inv_1
cdivout divout 0 20f

* TANK AND CT DRIVE
* CT carries a small ripple at twice the tank frequency, as the pair's current puts on it, so that
* the loads at CT can be read. It does not reach the tank nodes.
vtankp tankp 0 sin({cm} {amp/2} {freq})
vtankn tankn 0 sin({cm} {amp/2} {freq} 0 0 180)
vct ct 0 sin({cm} 20m {2*freq})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(tankp) v(tankn) v(ct) i(vprobe_amplitude_p) i(vprobe_amplitude_n) i(vprobe_amplitude_ct)
+ i(vprobe_divider_p) i(vprobe_divider_n) i(vprobe_head_ct)
+ i(vprobe_wiring_p) i(vprobe_wiring_n) i(vprobe_wiring_ct)
tran 2p 6n 2n 2p
wrdata loads.txt v(tankp) v(tankn) v(ct) i(vprobe_amplitude_p) i(vprobe_amplitude_n)
+ i(vprobe_amplitude_ct) i(vprobe_divider_p) i(vprobe_divider_n) i(vprobe_head_ct)
+ i(vprobe_wiring_p) i(vprobe_wiring_n) i(vprobe_wiring_ct)
.endc
.end
