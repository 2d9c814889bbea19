tultank amplitude_mismatch: settled amplitude at code 15 with a 200 fF sensor, one mismatch sample a run
.include benches/parts.inc
.param code=15 csens=200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* RUN LENGTH
* As in the bank bench, the loop settles by about 40 ns at slow, code 15, and the last 21 ns are kept.
* At 24 ps with the truncation control of parts.inc the ten samples read within 0.5 mV of their
* 16 ps amplitudes.
save v(tankp) v(tankn)
tran 24p 55n 34n 24p
wrdata mismatch.txt v(tankp) v(tankn)
.endc
.end
