tultank step78: codes 0, 7, 8 and 15 of one mismatch sample
.include benches/parts.inc
.param csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* RUN LENGTH
* The extractor corrects each frequency for the trapezoidal step, so a 16 ps run reads the step DNL
* within 0.0002 LSB of an 8 ps run. A 32 ns run reads it within 0.0005 LSB of a 40 ns run (tt).
* At 24 ps with the truncation control of parts.inc the 20 samples read within 0.0019 LSB of their
* 16 ps readings.
foreach code 0 7 8 15
  alterparam code = $code
  reset
  save v(tankp) v(tankn)
  tran 24p 32n 20n 24p
  wrdata step_c{$code}.txt v(tankp) v(tankn)
  destroy all
end
.endc
.end
