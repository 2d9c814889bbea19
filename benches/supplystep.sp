tultank supplystep: code 7 with 100 fF, the supply steps up by 50 mV and back while running
.include benches/parts.inc
.param code=7 csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* SUPPLY STEP
* The supply, the reference's supply, EN and the high code inputs step together with 1 ns edges,
* up at 60 ns and back at 260 ns, and each level is held 200 ns.
let low = @vsupply[dc]
let high = low + 0.05
alter @vsupply[pwl] = [ 0 $&low 60n $&low 61n $&high 260n $&high 261n $&low ]
alter @vrefsupply[pwl] = [ 0 $&low 60n $&low 61n $&high 260n $&high 261n $&low ]
alter @venable[pwl] = [ 0 0 1n 0 1.1n $&low 60n $&low 61n $&high 260n $&high 261n $&low ]
foreach driver vcode0 vcode1 vcode2 vcode3
  let level = @{$driver}[dc]
  if level > 0
    alter @{$driver}[pwl] = [ 0 $&low 60n $&low 61n $&high 260n $&high 261n $&low ]
  end
end

set nets = ( v(tankp) v(tankn) v(vdd) )
save $nets
tran 16p 460n 0 16p
wrdata supplystep.txt $nets
.endc
.end
