tultank loop: small load steps with the amplitude loop closed at codes 0 and 15, then TEST and code edges while running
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
let high = @vsupply[dc]
set nets = ( v(tankp) v(tankn) v(mark) v(test) v(code3)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )

* CODE 0, THEN TEST IN AND OUT
* TEST at SCODE 0 takes the most current, so leaving it is the largest upward step.
alterparam code = 0
reset
alter @vtest[pwl] = [ 0 0 110n 0 110.1n $&high 130n $&high 130.1n 0 ]
save $nets
tran 8p 150n 0 8p
wrdata loop_c0.txt $nets
destroy all

* CODE 15, THEN A JUMP TO 0 AND BACK
alterparam code = 15
reset
alter @vcode0[pwl] = [ 0 $&high 110n $&high 110.1n 0 130n 0 130.1n $&high ]
alter @vcode1[pwl] = [ 0 $&high 110n $&high 110.1n 0 130n 0 130.1n $&high ]
alter @vcode2[pwl] = [ 0 $&high 110n $&high 110.1n 0 130n 0 130.1n $&high ]
alter @vcode3[pwl] = [ 0 $&high 110n $&high 110.1n 0 130n 0 130.1n $&high ]
save $nets
tran 8p 150n 0 8p
wrdata loop_c15.txt $nets
.endc
.end
