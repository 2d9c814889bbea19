tultank model core: the drawn core at codes 0 and 15, driven at the tank's frequency and amplitude
* models.inc holds the corner's models and parameters, cells.inc the core (extracted where it has been
* drawn) and run.inc freq and amp. The pair draws the same current at every code, so the steps between
* codes are the bank's alone.
.include models.inc
.include cells.inc
.include run.inc
.param code=0
.param bit0={vdd*(code-2*floor(code/2))} bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))} bit3={vdd*(floor(code/8)-2*floor(code/16))}

xcore tankp tankn code0 code1 code2 code3 0 0 0 0 0 msb vdd 0 tultank_core
vsupply vdd 0 {vdd}
vcode0 code0 0 {bit0}
vcode1 code1 0 {bit1}
vcode2 code2 0 {bit2}
vcode3 code3 0 {bit3}

* TANK DRIVE
* About the tank's common mode at typical, which the pair's junctions see; the units are AC coupled.
vtankp tankp 0 sin(0.5 {amp/2} {freq})
vtankn tankn 0 sin(0.5 {amp/2} {freq} 0 0 180)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach code 0 15
  alterparam code = $code
  reset
  save v(tankp) v(tankn) i(vtankp) i(vtankn)
  tran 1p 5n 1.5n 1p
  wrdata core_c{$code}.txt v(tankp) v(tankn) i(vtankp) i(vtankn)
  destroy all
end
.endc
.end
