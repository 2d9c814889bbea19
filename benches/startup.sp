tultank startup: enable to 90% amplitude at codes 0 and 15 with 100 fF and 200 fF, and at code 0 with no sensor
.include benches/parts.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
set nets = ( v(tankp) v(tankn)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )

* RUN LENGTH
* Amplitudes and times read the same at a 16 ps step as at 8 ps. At 24 ps with the truncation
* control of parts.inc, fast, t90 read 10.67 against 10.56 ns at 16 ps and the varactor peak
* 1.5573 against 1.5577 V. The varactor peak is fitted
* between samples by the extractor.
foreach code 0 15
  foreach sensor 100f 200f
    alterparam code = $code
    alterparam csens = $sensor
    reset
    save $nets i(vct)
    tran 24p 70n 0 24p
    wrdata start_c{$code}_{$sensor}.txt $nets
    wrdata start_head_c{$code}_{$sensor}.txt i(vct)
    destroy all
  end
end

* NO SENSOR
* Code 0 with no sensor is the smallest tank, so it grows fastest and peaks highest on the varactors.
alterparam code = 0
alterparam csens = 0
reset
save $nets i(vct)
tran 24p 70n 0 24p
wrdata start_c0_0.txt $nets
wrdata start_head_c0_0.txt i(vct)
destroy all
.endc
.end
