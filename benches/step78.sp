tultank step78: codes 0, 7, 8 and 15 of one mismatch sample
.include benches/parts.inc
.param csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach code 0 7 8 15
  alterparam code = $code
  reset
  save v(tankp) v(tankn)
  tran 8p 55n 34n 8p
  wrdata step_c{$code}.txt v(tankp) v(tankn)
  destroy all
end
.endc
.end
