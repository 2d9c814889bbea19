tultank bank: codes 0 to 15 and code 0 with no sensor, each from its own operating point
.include benches/parts.inc
.param csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* CODE SWEEP
let code = 0
while code < 16
  alterparam code = $&code
  reset
  save v(tankp) v(tankn) v(divout) v(xdut.xcore.g0) v(xdut.xcore.s0) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.xcore.s3)
  tran 2p 60n 36n 2p
  wrdata bank_c{$&code}.txt v(tankp) v(tankn) v(divout) v(xdut.xcore.g0) v(xdut.xcore.s0) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.xcore.s3)
  destroy all
  let code = code + 1
end

* HIGHEST FREQUENCY
alterparam code = 0
alterparam csens = 0
reset
save v(tankp) v(tankn) v(divout)
tran 2p 60n 36n 2p
wrdata bank_open.txt v(tankp) v(tankn) v(divout)
.endc
.end
