tultank crossings: the sensor range and TEST mode at codes 0, 7 and 15, each from EN low to the settled window
.include benches/parts.inc
.param nodeset=0

* CONVERGENCE AID
* At ss, 1.32 V, -20 C with 55 uA the drawn core's rhigh string nodes leave the operating point
* singular, while the schematic converges. Its operating point there (EN low, code 0, 0 fF; the tank,
* CT, bias and divider levels do not depend on the code) is given as a nodeset, a hint that the
* solution is then free to leave. The crossing sets nodeset = 1 in benches/crossings.toml.
.if (nodeset == 1)
.nodeset v(tankp)=0.45751 v(tankn)=0.45751 v(ct)=0.45755 v(centre)=0.45755 v(lp)=0.45751 v(ln)=0.45755
.nodeset v(sensp)=0.13853 v(electrode)=0.45751 v(iref)=0.63126 v(xdut.hbias)=0.64051 v(xdut.nbias)=0.63126
.nodeset v(xdut.control)=0.6966 v(xdut.divp)=1.32 v(xdut.divn)=1.32
.endif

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
