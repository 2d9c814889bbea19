tultank powerup: supply ramp from 0 V, EN after the stated wait, then enable to 90% amplitude at code 15 with 200 fF
.include benches/parts.inc
.param code=15 csens=200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* SUPPLY RAMP
* The supply, the reference's supply and current, and every logic input ramp together from 0 V in
* 5 ns, so no input stands above the supply. EN rises after the wait that the datasheet states.
let high = @vsupply[dc]
let current = @iref[dc]
let ramp = 5e-9
let wait = 30e-9
let enable = ramp + wait
alter @vsupply[pwl] = [ 0 0 $&ramp $&high ]
alter @vrefsupply[pwl] = [ 0 0 $&ramp $&high ]
alter @iref[pwl] = [ 0 0 $&ramp $&current ]
foreach driver vcode0 vcode1 vcode2 vcode3
  let level = @{$driver}[dc]
  alter @{$driver}[pwl] = [ 0 0 $&ramp $&level ]
end
alter @venable[pulse] = [ 0 $&high $&enable 100p 100p 1 2 ]

* START-UP IMBALANCE
* The kick lands 0.5 ns after EN, as in every bench.
let kick_at = enable + 0.5e-9
let kick = @ikick[pulse]
let kick_size = kick[1]
alter @ikick[pulse] = [ 0 $&kick_size $&kick_at 5p 5p 90p 1 ]

set nets = ( v(tankp) v(tankn) v(en) v(vdd) v(xdut.hbias) v(xdut.xamplitude.mid) v(xdut.xamplitude.set)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )
save $nets v(xdut.xamplitude.integ) v(xdut.xamplitude.release) v(xdut.control)
* STEP
* At 24 ps with the truncation control of parts.inc, fast, t90 read 12.71 against 12.63 ns at
* 16 ps, and the amplitude and the set point's error the same to 0.2%.
tran 24p 150n 0 24p
wrdata powerup.txt $nets
wrdata powerup_loop.txt v(xdut.xamplitude.integ) v(xdut.xamplitude.release) v(xdut.control)
.endc
.end
