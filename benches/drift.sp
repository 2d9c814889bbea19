tultank drift: code 7 with 100 fF at both ends of the temperature range
.include benches/parts.inc
.param code=7 csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* STEP
* Both frequencies are corrected for the trapezoidal step by the extractor. At 24 ps with the
* truncation control of parts.inc, fast, the drift read 0.0987% against 0.1006% at 16 ps.
option temp=-20
save v(tankp) v(tankn)
tran 24p 45n 24n 24p
wrdata drift_cold.txt v(tankp) v(tankn)
destroy all

reset
option temp=85
save v(tankp) v(tankn)
tran 24p 45n 24n 24p
wrdata drift_hot.txt v(tankp) v(tankn)
.endc
.end
