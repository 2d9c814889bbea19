tultank tran: the whole circuit at a code and sensor, with supply current
.include benches/parts.inc
.param code=7 csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(tankp) v(tankn) v(divout) i(vsupply)
tran 4p 60n 36n 4p
wrdata tran.txt v(tankp) v(tankn) v(divout) i(vsupply)
.endc
.end
