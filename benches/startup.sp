tultank startup: enable to 90% amplitude at codes 0 and 15 with 100 fF and 200 fF
.include benches/parts.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

foreach code 0 15
  foreach sensor 100f 200f
    alterparam code = $code
    alterparam csens = $sensor
    reset
    save v(tankp) v(tankn) i(vct) v(xdut.xcore.g0) v(xdut.xcore.s0) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.xcore.s3)
    tran 4p 70n 0 4p
    wrdata start_c{$code}_{$sensor}.txt v(tankp) v(tankn) v(xdut.xcore.g0) v(xdut.xcore.s0) v(xdut.xcore.g1) v(xdut.xcore.s1) v(xdut.xcore.g2) v(xdut.xcore.s2) v(xdut.xcore.g3) v(xdut.xcore.s3)
    wrdata start_head_c{$code}_{$sensor}.txt i(vct)
    destroy all
  end
end
.endc
.end
