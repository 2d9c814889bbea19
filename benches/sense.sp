tultank sense: sensor step at code 7, the reference under TEST, and the reference channel at code 0
.include benches/parts.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* SENSOR STEP AT CODE 7
foreach sensor 100f 200f
  alterparam code = 7
  alterparam csens = $sensor
  reset
  save v(tankp) v(tankn) v(sensp)
  tran 8p 60n 36n 8p
  wrdata sense_{$sensor}.txt v(tankp) v(tankn) v(sensp)
  destroy all
end

* REFERENCE IN, ELECTRODE OUT
alterparam csens = 100f
alterparam test = 1
alterparam scode = 7
reset
save v(tankp) v(tankn)
tran 8p 60n 36n 8p
wrdata sense_ref.txt v(tankp) v(tankn)
destroy all

* REFERENCE CHANNEL IN NORMAL MODE, LARGEST AMPLITUDE
alterparam test = 0
alterparam scode = 0
alterparam code = 0
reset
save v(tankp) v(tankn) v(xdut.xsense.refa) v(xdut.xsense.refb)
tran 8p 60n 36n 8p
wrdata sense_code0.txt v(tankp) v(tankn) v(xdut.xsense.refa) v(xdut.xsense.refb)
.endc
.end
