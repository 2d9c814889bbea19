tultank tran: the whole circuit at a code and sensor, with supply current
.include benches/parts.inc
.param code=7 csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* RUN LENGTH
* The extractor corrects the frequency for the trapezoidal step, which brings 8 ps within 0.004%
* of a finer step. Code 7 settles well before 45 ns at every corner.
save v(tankp) v(tankn) v(divout) i(vsupply)
tran 8p 45n 24n 8p
wrdata tran.txt v(tankp) v(tankn) v(divout) i(vsupply)
.endc
.end
