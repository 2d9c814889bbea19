tultank model core: the drawn core at codes 0 and 15 and two tank levels, driven at the tank's frequency and amplitude
* models.inc holds the corner's models and parameters, cells.inc the core (extracted where it has been
* drawn) and run.inc freq, amp and the two common-mode levels low and high.
.include models.inc
.include cells.inc
.include run.inc
.param code=0 level=0
.param cm={low + level*(high - low)}
.param bit0={vdd*(code-2*floor(code/2))} bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))} bit3={vdd*(floor(code/8)-2*floor(code/16))}

xcore tankp tankn code0 code1 code2 code3 0 0 0 0 0 msb vdd 0 tultank_core
vsupply vdd 0 {vdd}
vcode0 code0 0 {bit0}
vcode1 code1 0 {bit1}
vcode2 code2 0 {bit2}
vcode3 code3 0 {bit3}

* TANK DRIVE
* The pair's current and capacitance follow the tank's common mode, which the amplitude loop sets
* where the pair's gain cancels the tank's loss. The two levels bracket that point at every corner.
vtankp tankp 0 sin({cm} {amp/2} {freq})
vtankn tankn 0 sin({cm} {amp/2} {freq} 0 0 180)

* PAIR ALONE
* The pair's schematic, driven alike, tells the pair's share of the core's fixed part.
xpair pairp pairn 0 tultank_pair
vpairp pairp 0 sin({cm} {amp/2} {freq})
vpairn pairn 0 sin({cm} {amp/2} {freq} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* CODE 0, BOTH LEVELS
alterparam code = 0
alterparam level = 0
reset
save v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)
tran 2p 5n 1n 2p
wrdata core_c0_low.txt v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)
destroy all
alterparam level = 1
reset
save v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)
tran 2p 5n 1n 2p
wrdata core_c0_high.txt v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)
destroy all

* CODE 15, LOW LEVEL
* The drive is the same at every code, so the pair cancels in the step.
alterparam code = 15
alterparam level = 0
reset
save v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)
tran 2p 5n 1n 2p
wrdata core_c15_low.txt v(tankp) v(tankn) i(vtankp) i(vtankn) i(vpairp) i(vpairn)
.endc
.end
