tultank step78: codes 0, 7, 8 and 15 of one mismatch sample
.include benches/parts.inc
.param csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* At tt the frequency over the last 20 cycles of a 40 ns run is within 0.011% of a 55 ns run's
* at code 0 and 0.003% at code 15, under 0.01 LSB.
foreach code 0 7 8 15
  alterparam code = $code
  reset
  save v(tankp) v(tankn)
  tran 8p 40n 28n 8p
  wrdata step_c{$code}.txt v(tankp) v(tankn)
  destroy all
end
.endc
.end
