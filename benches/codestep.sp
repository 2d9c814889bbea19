tultank codestep: a running oscillator steps from code to target, then runs until the bank has settled
.include benches/parts.inc
.param code=7 target=8 length=1.2u
.param tbit0={vdd*(target-2*floor(target/2))} tbit1={vdd*(floor(target/2)-2*floor(target/4))}
.param tbit2={vdd*(floor(target/4)-2*floor(target/8))} tbit3={vdd*(floor(target/8)-2*floor(target/16))}

* SETTINGS FOR THE CONTROL SECTION
* Unloaded sources that carry the codes, the target's bit levels and the run length.
vstartcode startcode 0 {code}
vtargetcode targetcode 0 {target}
vtarget0 target0 0 {tbit0}
vtarget1 target1 0 {tbit1}
vtarget2 target2 0 {tbit2}
vtarget3 target3 0 {tbit3}
vlength length 0 {length}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* STEP
* At 16 ps the trapezoidal rule reads every code about 0.4% low against 4 ps, alike before
* and after the edge, so the settling time, read against the target's own run, is unchanged.
set tstep = 16p

let first = @vstartcode[dc]
let second = @vtargetcode[dc]
let stop = @vlength[dc]
let b0 = @vtarget0[dc]
let b1 = @vtarget1[dc]
let b2 = @vtarget2[dc]
let b3 = @vtarget3[dc]
echo "$&first $&second" > codestep_codes.txt

* TARGET FROM ITS OWN OPERATING POINT
alterparam code = $&second
reset
save v(tankp) v(tankn)
tran $tstep 55n 34n $tstep
wrdata codestep_target.txt v(tankp) v(tankn)
destroy all

* START, SETTLE, THEN THE CODE EDGE AT 64 NS
alterparam code = $&first
reset
let a0 = @vcode0[dc]
let a1 = @vcode1[dc]
let a2 = @vcode2[dc]
let a3 = @vcode3[dc]
alter @vcode0[pwl] = [ 0 $&a0 64n $&a0 64.1n $&b0 ]
alter @vcode1[pwl] = [ 0 $&a1 64n $&a1 64.1n $&b1 ]
alter @vcode2[pwl] = [ 0 $&a2 64n $&a2 64.1n $&b2 ]
alter @vcode3[pwl] = [ 0 $&a3 64n $&a3 64.1n $&b3 ]
save v(tankp) v(tankn) v(code0)
tran $tstep $&stop 0 $tstep
wrdata codestep_run.txt v(tankp) v(tankn) v(code0)
.endc
.end
