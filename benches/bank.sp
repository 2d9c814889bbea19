tultank bank: codes 0 to 15, the sensor range at codes 0, 7, 8 and 15, and TEST mode at SCODE 0 and 15
.include benches/parts.inc
.param csens=100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* RUN LENGTH
* The extractor corrects each frequency for the trapezoidal step, and corrected runs at 16 ps and
* 8 ps agree within 0.004% at codes 0 to 15. At 24 ps with the truncation control of parts.inc, fast
* (the largest correction), every corrected frequency read within 0.007% of 16 ps, the worst DNL
* 0.0062 against 0.0040 LSB, every amplitude within 1.3 mV and the varactor peak within 0.4 mV.
* The loop settles by
* about 45 ns at slow, code 15, 200 fF, where a 45 ns run reads 467.3 mV against 469.1 mV at 55 ns
* and the frequency within 0.003%. The other runs settle sooner.
set tstep = 24p
set tstop = 45n
set tstart = 24n
set nets = ( v(tankp) v(tankn) v(divout)
+ v(xdut.xcore.g0) v(xdut.xcore.xb0_1.channelp) v(xdut.xcore.xb0_1.channeln)
+ v(xdut.xcore.g1) v(xdut.xcore.xb1_1.channelp) v(xdut.xcore.xb1_1.channeln) v(xdut.xcore.xb1_2.channelp) v(xdut.xcore.xb1_2.channeln)
+ v(xdut.xcore.g2) v(xdut.xcore.xb2_1.channelp) v(xdut.xcore.xb2_1.channeln) v(xdut.xcore.xb2_2.channelp) v(xdut.xcore.xb2_2.channeln) v(xdut.xcore.xb2_3.channelp) v(xdut.xcore.xb2_3.channeln) v(xdut.xcore.xb2_4.channelp) v(xdut.xcore.xb2_4.channeln)
+ v(xdut.xcore.g3) v(xdut.xcore.xb3_1.channelp) v(xdut.xcore.xb3_1.channeln) v(xdut.xcore.xb3_2.channelp) v(xdut.xcore.xb3_2.channeln) v(xdut.xcore.xb3_3.channelp) v(xdut.xcore.xb3_3.channeln) v(xdut.xcore.xb3_4.channelp) v(xdut.xcore.xb3_4.channeln)
+ v(xdut.xcore.xb3_5.channelp) v(xdut.xcore.xb3_5.channeln) v(xdut.xcore.xb3_6.channelp) v(xdut.xcore.xb3_6.channeln) v(xdut.xcore.xb3_7.channelp) v(xdut.xcore.xb3_7.channeln) v(xdut.xcore.xb3_8.channelp) v(xdut.xcore.xb3_8.channeln) )

* CODE SWEEP AT 100 FF
let code = 0
while code < 16
  alterparam code = $&code
  reset
  save $nets
  tran $tstep $tstop $tstart $tstep
  wrdata bank_c{$&code}.txt $nets
  destroy all
  let code = code + 1
end

* SENSOR RANGE
foreach sensor 0 200f
  foreach code 0 7 8 15
    alterparam csens = $sensor
    alterparam code = $code
    reset
    save $nets
    tran $tstep $tstop $tstart $tstep
    wrdata bank_s{$sensor}_c{$code}.txt $nets
    destroy all
  end
end

* TEST MODE
* CODE is held at 7 while SCODE sets the bank.
alterparam csens = 100f
alterparam code = 7
alterparam test = 1
foreach scode 0 15
  alterparam scode = $scode
  reset
  save $nets
  tran $tstep $tstop $tstart $tstep
  wrdata bank_t{$scode}.txt $nets
  destroy all
end
.endc
.end
