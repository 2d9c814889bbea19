tultank sense: sensor step at code 7
.include benches/parts.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* SENSOR STEP AT CODE 7
* Both frequencies are corrected for the trapezoidal step by the extractor, so the shift reads alike
* at 8 and 16 ps, and at 24 ps with the truncation control of parts.inc, fast, 58.93 against
* 58.92 MHz at 16 ps. Code 7 settles sooner than the bank's slowest run, so 45 ns runs are read at their ends.
foreach sensor 100f 200f
  alterparam code = 7
  alterparam csens = $sensor
  reset
  save v(tankp) v(tankn) v(sensp)
  tran 24p 45n 24n 24p
  wrdata sense_{$sensor}.txt v(tankp) v(tankn) v(sensp)
  destroy all
end
.endc
.end
