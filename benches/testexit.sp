tultank testexit: TEST falls after a settled self-test at codes 0 and 15, with 0 fF and 200 fF
.include benches/parts.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let high = @vsupply[dc]
set nets = ( v(tankp) v(tankn) v(divout) v(test) v(xdut.xsense.refa) v(xdut.xsense.refb)
+ v(xdut.xsense.sense_side) v(sensp)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )

* TEST HIGH FROM THE OPERATING POINT, FALLING AT 65 NS
* The self-test state at slow, code 15 rings until about 55 ns, and the extractor checks the
* 20 ns before the edge. The run goes on for 120 ns after the edge.
* CODE equals SCODE, so only the sense block changes mode. A TEST exit with CODE different from
* SCODE is a code change, whose settling the code-change runs (make codestep) record.
* The amplitudes and voltages read the same at 16 ps as at 8 ps. At 24 ps with the truncation control
* of parts.inc, fast, every amplitude read within 0.6 mV of 16 ps, the DIVOUT periods within 0.003
* tank periods, the varactor peak within 1 mV, and the reference channel -0.158 against -0.176 V.
foreach code 0 15
  foreach sensor 0 200f
    alterparam code = $code
    alterparam scode = $code
    alterparam test = 1
    alterparam csens = $sensor
    reset
    alter @vtest[pwl] = [ 0 $&high 65n $&high 65.1n 0 ]
    save $nets
    tran 24p 186n 0 24p
    wrdata exit_c{$code}_{$sensor}.txt $nets
    destroy all
  end
end
.endc
.end
