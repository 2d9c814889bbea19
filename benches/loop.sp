tultank loop: small load steps with the amplitude loop closed at codes 0 and 15, then TEST rising at code 0
.include benches/parts.inc
.param rstep=3.3k

* LOAD STEP
* A bench switch puts rstep across the tank from 50 ns to 80 ns, about 10% of the tank's loss. With the
* integrator the amplitude returns to the set point, so each edge shows the loop's recovery. A 3% step
* moved the amplitude by only 2% at slow, code 15, where the loop's own wander of 1% then set the figure.
vmark mark 0 pulse(0 1 50n 100p 100p 30n 1)
sstep tankp stepside mark 0 loadswitch
rstep stepside tankn {rstep}
.model loadswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* TRUNCATION CONTROL
* ngspice's default trtol=7 in place of the bench parts' 20 (see STEP below).
.options trtol=7

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let high = @vsupply[dc]
set nets = ( v(tankp) v(tankn) v(mark) v(test)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )

* STEP
* The loop's figures are amplitudes and voltages, which read the same at 16 ps as at 8 ps
* (532.3 against 532.4 mV at tt, code 7), at two thirds of the time. Its frequencies read 0.3 to 0.4% low.
* The overshoot, a difference of two amplitudes, moves with the step: at fast it read 3.67% at 8 ps,
* 4.91% at 16 ps and 6.26% at 24 ps, and 9.92% at 16 ps with the looser truncation control of the
* other benches (trtol=20), so the loop keeps ngspice's default trtol=7 and 16 ps, where its figure
* reads high.

* CODE 0, THEN TEST RISES
* TEST at SCODE 0 takes the most current. Every edge is followed by 100 ns or more, and the
* run's last 20 cycles must pass the extractor's settled checks. Leaving TEST and code changes
* have their own runs (testexit bench, codestep runs).
alterparam code = 0
reset
alter @vtest[pwl] = [ 0 0 110n 0 110.1n $&high ]
save $nets
tran 16p 215n 0 16p
wrdata loop_c0.txt $nets
destroy all

* CODE 15
alterparam code = 15
reset
alter @vtest[pwl] = [ 0 0 1u 0 ]
save $nets
tran 16p 185n 0 16p
wrdata loop_c15.txt $nets
.endc
.end
