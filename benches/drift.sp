tultank drift: code 7 with 100 fF at both ends of the temperature range
.include benches/parts.inc
.param code=7 csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

option temp=-20
save v(tankp) v(tankn)
tran 16p 45n 24n 16p
wrdata drift_cold.txt v(tankp) v(tankn)
destroy all

reset
option temp=85
save v(tankp) v(tankn)
tran 16p 45n 24n 16p
wrdata drift_hot.txt v(tankp) v(tankn)
.endc
.end
