.subckt tultank_divider tankp tankn divout nbias en vdd vss

* INPUT COUPLING
* The top plates face the clock gates, so the bottom plates' parasitic loads the tank instead.
xcouplep clockp tankp cap_cmim w=10u l=10u  ; 150 fF against about 33 fF of clock gates, 0.8 of the tank swing
xcouplen clockn tankn cap_cmim w=10u l=10u
xbiasp clockp bias vss rhigh w=0.5u l=8u  ; 26 kohm, high-pass corner near 30 MHz
xbiasn clockn bias vss rhigh w=0.5u l=8u

* CLOCK COMMON MODE
* The clock sits near 0.74 VDD, below the data common mode. A clock at the data level drives
* the clock pair into triode, and stage 1 then stops dividing at the fast corner.
xbiastop vdd bias vss rhigh w=0.5u l=2.2u  ; with the bottom leg, about 42 uA at tt
xbiasbottom bias biasfoot vss rhigh w=0.5u l=6.1u
xbiasenable biasfoot en vss vss sg13_lv_nmos w=1u l=0.13u
xbiasfilter bias vss cap_cmim w=10u l=10u  ; 150 fF holds the bias against clock kickback

* LATCHES
* Each latch tracks its data while its clock pair steers the tail into the track pair and holds it
* in the cross-coupled hold pair on the other clock phase. Stage 1 runs a 0.5 V swing so that the
* clock pairs of stage 2 still steer at 1.08 V, 85 C and a 3.1 GHz input. The 8u devices here and the
* 4u devices of the buffer are two fingers on a shared drain, as drawn.
* STAGE 1, MASTER
xm1_loadp vdd master1p vss rppd w=1u l=6.2u  ; 1.66 kohm, 0.5 V swing at 300 uA
xm1_loadn vdd master1n vss rppd w=1u l=6.325u  ; 2% long to the nearest 5 nm, so no stage can sit balanced at enable
xm1_trackp master1n slave1n m1_track vss sg13_lv_nmos w=8u l=0.13u ng=2  ; low overdrive, so 0.3 V of input switches it fully
xm1_trackn master1p slave1p m1_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1_holdp master1n master1p m1_hold vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 4u held only 140 mV of the 300 mV swing
xm1_holdn master1p master1n m1_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1_clockp m1_track clockp m1_common vss sg13_lv_nmos w=8u l=0.13u ng=2  ; 16u loaded the coupling caps and lost the fast corner at 2 GHz
xm1_clockn m1_hold clockn m1_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1_enable m1_common en m1_tail vss sg13_lv_nmos w=8u l=0.13u ng=2  ; above the tail, so the mirror ratio holds; about 20 mV drop
xm1_tail m1_tail nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=6  ; 2u fingers of the bias diode, six times IREF

* STAGE 1, SLAVE
xs1_loadp vdd slave1p vss rppd w=1u l=6.2u
xs1_loadn vdd slave1n vss rppd w=1u l=6.325u
xs1_trackp slave1n master1p s1_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_trackn slave1p master1n s1_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_holdp slave1n slave1p s1_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_holdn slave1p slave1n s1_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_clockp s1_track clockn s1_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_clockn s1_hold clockp s1_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_enable s1_common en s1_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xs1_tail s1_tail nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=6

* STAGE 2, MASTER
xm2_loadp vdd master2p vss rppd w=1u l=7.5u  ; 2 kohm, 0.4 V swing at 200 uA
xm2_loadn vdd master2n vss rppd w=1u l=7.65u
xm2_trackp master2n slave2n m2_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_trackn master2p slave2p m2_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_holdp master2n master2p m2_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_holdn master2p master2n m2_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_clockp m2_track slave1p m2_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_clockn m2_hold slave1n m2_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_enable m2_common en m2_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xm2_tail m2_tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4  ; four times IREF at half the stage 1 clock rate

* STAGE 2, SLAVE
xs2_loadp vdd slave2p vss rppd w=1u l=7.5u
xs2_loadn vdd slave2n vss rppd w=1u l=7.65u
xs2_trackp slave2n master2p s2_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_trackn slave2p master2n s2_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_holdp slave2n slave2p s2_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_holdn slave2p slave2n s2_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_clockp s2_track slave1n s2_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_clockn s2_hold slave1p s2_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_enable s2_common en s2_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xs2_tail s2_tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4

* STAGE 3, MASTER
xm3_loadp vdd master3p vss rppd w=1u l=15.3u  ; 4 kohm, 0.4 V swing at 100 uA
xm3_loadn vdd master3n vss rppd w=1u l=15.605u
xm3_trackp master3n outn m3_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_trackn master3p outp m3_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_holdp master3n master3p m3_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_holdn master3p master3n m3_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_clockp m3_track slave2p m3_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_clockn m3_hold slave2n m3_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_enable m3_common en m3_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xm3_tail m3_tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; twice IREF at a quarter of the clock rate

* STAGE 3, SLAVE
xs3_loadp vdd outp vss rppd w=1u l=15.3u
xs3_loadn vdd outn vss rppd w=1u l=15.605u
xs3_trackp outn master3p s3_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_trackn outp master3n s3_track vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_holdp outn outp s3_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_holdn outp outn s3_hold vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_clockp s3_track slave2n s3_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_clockn s3_hold slave2p s3_common vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_enable s3_common en s3_tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xs3_tail s3_tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2

* BUFFER INPUT PAIR
xbuf_inputp buf_left outp buf_common vss sg13_lv_nmos w=4u l=0.13u ng=2  ; steers fully on the 0.4 V swing of stage 3
xbuf_inputn buf_right outn buf_common vss sg13_lv_nmos w=4u l=0.13u ng=2
xbuf_enable buf_common en buf_tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xbuf_tail buf_tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; 100 uA, two 2u fingers of the bias diode

* BUFFER MIRROR LOADS
xbuf_loadp buf_left buf_left vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; wide for a low diode drop at the slow corner
xbuf_loadn buf_right buf_right vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* BUFFER PUSH-PULL OUTPUT
* Both halves of the pair are mirrored to the output, so swing is pulled up and down by the same
* current. A single mirror load leaves swing above 0.6 V at its low level and skews the duty cycle.
xbuf_pullup swing buf_left vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbuf_mirror turn buf_right vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xbuf_turn turn turn vss vss sg13_lv_nmos w=2u l=0.13u  ; half the PMOS width for equal pull strength
xbuf_pulldown swing turn vss vss sg13_lv_nmos w=2u l=0.13u

* PARK
xbuf_park swing en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; holds swing high with en low, so DIVOUT stays low

* INVERTERS
xbuf_firstn first swing vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small, to load swing lightly
xbuf_firstp first swing vdd vdd sg13_lv_pmos w=1u l=0.13u
xbuf_secondn second first vss vss sg13_lv_nmos w=1u l=0.13u  ; taper of two
xbuf_secondp second first vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuf_thirdn divout second vss vss sg13_lv_nmos w=2u l=0.13u  ; drives one cell input and 20 fF
xbuf_thirdp divout second vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
.ends tultank_divider
