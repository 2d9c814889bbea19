tultank crossings: the sensor range and TEST mode at codes 0, 7 and 15, each from EN low to the settled window
.include benches/parts.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* RUN LENGTH
* As the bank bench, but saved from the start, so the varactor figure holds start-up too.
set tstep = 8p
set tstop = 70n
set nets = ( v(tankp) v(tankn) v(divout)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )

* SENSOR RANGE AT THE END CODES
foreach code 0 15
  foreach sensor 0 200f
    alterparam code = $code
    alterparam csens = $sensor
    reset
    save $nets
    tran $tstep $tstop 0 $tstep
    wrdata cross_c{$code}_{$sensor}.txt $nets
    destroy all
  end
end

* SHIFT AT CODE 7
alterparam code = 7
foreach sensor 100f 200f
  alterparam csens = $sensor
  reset
  save $nets
  tran $tstep $tstop 0 $tstep
  wrdata cross_c7_{$sensor}.txt $nets
  destroy all
end

* TEST MODE
alterparam test = 1
foreach scode 0 15
  alterparam scode = $scode
  reset
  save $nets
  tran $tstep $tstop 0 $tstep
  wrdata cross_t{$scode}.txt $nets
  destroy all
end
.endc
.end
