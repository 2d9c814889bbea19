tultank pushing: code 7 with 100 fF at the supply less and plus 50 mV, each from its own operating point
.include benches/parts.inc
.param code=7 csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* SUPPLY LEVELS
* The logic inputs and the reference's supply follow the supply through vdd. The last 40 cycles of
* each 80 ns run are kept, and the extractor asks that their two halves agree.
let nominal = @vsupply[dc]
let low = nominal - 0.05
let high = nominal + 0.05
set nets = ( v(tankp) v(tankn) v(vdd) )

alterparam vdd = $&low
reset
save $nets
tran 8p 80n 60n 8p
wrdata push_low.txt $nets
destroy all

alterparam vdd = $&high
reset
save $nets
tran 8p 80n 60n 8p
wrdata push_high.txt $nets
.endc
.end
