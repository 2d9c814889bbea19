tultank enable: EN low for 5 ns while running at code 0 with no sensor, then high until the loop settles again
.include benches/parts.inc
.param code=0 csens=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* EN SEQUENCE
* EN rises at 1 ns as in every bench, falls at 50 ns once the loop has settled and returns at 55 ns.
* The tank then restarts from the few millivolts left in it, with no kick.
let high = @vsupply[dc]
alter @venable[pwl] = [ 0 0 1n 0 1.1n $&high 50n $&high 50.1n 0 55n 0 55.1n $&high ]

set nets = ( v(tankp) v(tankn) v(en)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )
save $nets v(xdut.xamplitude.release) v(xdut.xamplitude.delay) v(xdut.control)
* STEP
* At 24 ps with the truncation control of parts.inc, fast, the peak ratio read 1.1121 against 1.1088
* at 16 ps, the restart t90 4.59 against 4.43 ns and the varactor peak 1.5573 against 1.5577 V.
tran 24p 120n 0 24p
wrdata enable.txt $nets
wrdata enable_loop.txt v(xdut.xamplitude.release) v(xdut.xamplitude.delay) v(xdut.control)
.endc
.end
