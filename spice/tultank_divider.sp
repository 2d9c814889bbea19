.subckt tultank_divider tankp tankn divout nbias en vdd vss

* INPUT COUPLING
xcouplep tankp clockp cap_cmim w=10u l=10u  ; 150 fF against about 33 fF of clock gates, 0.8 of the tank swing
xcouplen tankn clockn cap_cmim w=10u l=10u
cplatep clockp vss 2f  ; wire load estimate, bottom plate and wire
cplaten clockn vss 2f
xbiasp clockp bias vss rhigh w=0.5u l=8u  ; 26 kohm, high-pass corner near 30 MHz
xbiasn clockn bias vss rhigh w=0.5u l=8u

* CLOCK COMMON MODE
* The clock sits near 0.74 VDD, below the data common mode. A clock at the data level drives
* the clock pair into triode, and stage 1 then stops dividing at the fast corner.
xbiastop vdd bias vss rhigh w=0.5u l=2.2u  ; with the bottom leg, about 42 uA at tt
xbiasbottom bias biasfoot vss rhigh w=0.5u l=6.1u
xbiasenable biasfoot en vss vss sg13_lv_nmos w=1u l=0.13u
xbiasfilter bias vss cap_cmim w=10u l=10u  ; 150 fF holds the bias against clock kickback
cwirebias bias vss 2f  ; wire load estimate, bottom plate and wire

* LATCHES
* Each latch tracks its data while its clock pair steers the tail into the track pair and holds it
* in the cross-coupled hold pair on the other clock phase. Stage 1 runs a 0.5 V swing so that the
* clock pairs of stage 2 still steer at 1.08 V, 85 C and a 3.1 GHz input.
* STAGE 1, MASTER
xm1_loadp vdd master1p vss rppd w=1u l=6.2u  ; 1.66 kohm, 0.5 V swing at 300 uA
xm1_loadn vdd master1n vss rppd w=1u l=6.324u  ; 2% long, so no stage can sit balanced at enable
xm1_trackp master1n slave1n m1_track vss sg13_lv_nmos w=8u l=0.13u  ; low overdrive, so 0.3 V of input switches it fully
xm1_trackn master1p slave1p m1_track vss sg13_lv_nmos w=8u l=0.13u
xm1_holdp master1n master1p m1_hold vss sg13_lv_nmos w=8u l=0.13u  ; 4u held only 140 mV of the 300 mV swing
xm1_holdn master1p master1n m1_hold vss sg13_lv_nmos w=8u l=0.13u
xm1_clockp m1_track clockp m1_common vss sg13_lv_nmos w=8u l=0.13u  ; 16u loaded the coupling caps and lost the fast corner at 2 GHz
xm1_clockn m1_hold clockn m1_common vss sg13_lv_nmos w=8u l=0.13u
xm1_enable m1_common en m1_tail vss sg13_lv_nmos w=8u l=0.13u  ; above the tail, so the mirror ratio holds; about 20 mV drop
xm1_tail m1_tail nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=6  ; 2u fingers of the bias diode, six times IREF
cm1_qp master1p vss 3f  ; wire load estimate
cm1_qn master1n vss 3f
cm1_track m1_track vss 1f
cm1_hold m1_hold vss 1f
cm1_common m1_common vss 1f

* STAGE 1, SLAVE
xs1_loadp vdd slave1p vss rppd w=1u l=6.2u
xs1_loadn vdd slave1n vss rppd w=1u l=6.324u
xs1_trackp slave1n master1p s1_track vss sg13_lv_nmos w=8u l=0.13u
xs1_trackn slave1p master1n s1_track vss sg13_lv_nmos w=8u l=0.13u
xs1_holdp slave1n slave1p s1_hold vss sg13_lv_nmos w=8u l=0.13u
xs1_holdn slave1p slave1n s1_hold vss sg13_lv_nmos w=8u l=0.13u
xs1_clockp s1_track clockn s1_common vss sg13_lv_nmos w=8u l=0.13u
xs1_clockn s1_hold clockp s1_common vss sg13_lv_nmos w=8u l=0.13u
xs1_enable s1_common en s1_tail vss sg13_lv_nmos w=8u l=0.13u
xs1_tail s1_tail nbias vss vss sg13_lv_nmos w=12u l=0.5u ng=6
cs1_qp slave1p vss 3f
cs1_qn slave1n vss 3f
cs1_track s1_track vss 1f
cs1_hold s1_hold vss 1f
cs1_common s1_common vss 1f

* STAGE 2, MASTER
xm2_loadp vdd master2p vss rppd w=1u l=7.5u  ; 2 kohm, 0.4 V swing at 200 uA
xm2_loadn vdd master2n vss rppd w=1u l=7.65u
xm2_trackp master2n slave2n m2_track vss sg13_lv_nmos w=8u l=0.13u
xm2_trackn master2p slave2p m2_track vss sg13_lv_nmos w=8u l=0.13u
xm2_holdp master2n master2p m2_hold vss sg13_lv_nmos w=8u l=0.13u
xm2_holdn master2p master2n m2_hold vss sg13_lv_nmos w=8u l=0.13u
xm2_clockp m2_track slave1p m2_common vss sg13_lv_nmos w=8u l=0.13u
xm2_clockn m2_hold slave1n m2_common vss sg13_lv_nmos w=8u l=0.13u
xm2_enable m2_common en m2_tail vss sg13_lv_nmos w=8u l=0.13u
xm2_tail m2_tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4  ; four times IREF at half the stage 1 clock rate
cm2_qp master2p vss 3f
cm2_qn master2n vss 3f
cm2_track m2_track vss 1f
cm2_hold m2_hold vss 1f
cm2_common m2_common vss 1f

* STAGE 2, SLAVE
xs2_loadp vdd slave2p vss rppd w=1u l=7.5u
xs2_loadn vdd slave2n vss rppd w=1u l=7.65u
xs2_trackp slave2n master2p s2_track vss sg13_lv_nmos w=8u l=0.13u
xs2_trackn slave2p master2n s2_track vss sg13_lv_nmos w=8u l=0.13u
xs2_holdp slave2n slave2p s2_hold vss sg13_lv_nmos w=8u l=0.13u
xs2_holdn slave2p slave2n s2_hold vss sg13_lv_nmos w=8u l=0.13u
xs2_clockp s2_track slave1n s2_common vss sg13_lv_nmos w=8u l=0.13u
xs2_clockn s2_hold slave1p s2_common vss sg13_lv_nmos w=8u l=0.13u
xs2_enable s2_common en s2_tail vss sg13_lv_nmos w=8u l=0.13u
xs2_tail s2_tail nbias vss vss sg13_lv_nmos w=8u l=0.5u ng=4
cs2_qp slave2p vss 3f
cs2_qn slave2n vss 3f
cs2_track s2_track vss 1f
cs2_hold s2_hold vss 1f
cs2_common s2_common vss 1f

* STAGE 3, MASTER
xm3_loadp vdd master3p vss rppd w=1u l=15.3u  ; 4 kohm, 0.4 V swing at 100 uA
xm3_loadn vdd master3n vss rppd w=1u l=15.606u
xm3_trackp master3n outn m3_track vss sg13_lv_nmos w=8u l=0.13u
xm3_trackn master3p outp m3_track vss sg13_lv_nmos w=8u l=0.13u
xm3_holdp master3n master3p m3_hold vss sg13_lv_nmos w=8u l=0.13u
xm3_holdn master3p master3n m3_hold vss sg13_lv_nmos w=8u l=0.13u
xm3_clockp m3_track slave2p m3_common vss sg13_lv_nmos w=8u l=0.13u
xm3_clockn m3_hold slave2n m3_common vss sg13_lv_nmos w=8u l=0.13u
xm3_enable m3_common en m3_tail vss sg13_lv_nmos w=8u l=0.13u
xm3_tail m3_tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; twice IREF at a quarter of the clock rate
cm3_qp master3p vss 3f
cm3_qn master3n vss 3f
cm3_track m3_track vss 1f
cm3_hold m3_hold vss 1f
cm3_common m3_common vss 1f

* STAGE 3, SLAVE
xs3_loadp vdd outp vss rppd w=1u l=15.3u
xs3_loadn vdd outn vss rppd w=1u l=15.606u
xs3_trackp outn master3p s3_track vss sg13_lv_nmos w=8u l=0.13u
xs3_trackn outp master3n s3_track vss sg13_lv_nmos w=8u l=0.13u
xs3_holdp outn outp s3_hold vss sg13_lv_nmos w=8u l=0.13u
xs3_holdn outp outn s3_hold vss sg13_lv_nmos w=8u l=0.13u
xs3_clockp s3_track slave2n s3_common vss sg13_lv_nmos w=8u l=0.13u
xs3_clockn s3_hold slave2p s3_common vss sg13_lv_nmos w=8u l=0.13u
xs3_enable s3_common en s3_tail vss sg13_lv_nmos w=8u l=0.13u
xs3_tail s3_tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2
cs3_qp outp vss 3f
cs3_qn outn vss 3f
cs3_track s3_track vss 1f
cs3_hold s3_hold vss 1f
cs3_common s3_common vss 1f

* BUFFER INPUT PAIR
xbuf_inputp buf_left outp buf_common vss sg13_lv_nmos w=4u l=0.13u  ; steers fully on the 0.4 V swing of stage 3
xbuf_inputn buf_right outn buf_common vss sg13_lv_nmos w=4u l=0.13u
xbuf_enable buf_common en buf_tail vss sg13_lv_nmos w=4u l=0.13u
xbuf_tail buf_tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; 100 uA, two 2u fingers of the bias diode

* BUFFER MIRROR LOADS
xbuf_loadp buf_left buf_left vdd vdd sg13_lv_pmos w=4u l=0.13u  ; wide for a low diode drop at the slow corner
xbuf_loadn buf_right buf_right vdd vdd sg13_lv_pmos w=4u l=0.13u

* BUFFER PUSH-PULL OUTPUT
* Both halves of the pair are mirrored to the output, so swing is pulled up and down by the same
* current. A single mirror load leaves swing above 0.6 V at its low level and skews the duty cycle.
xbuf_pullup swing buf_left vdd vdd sg13_lv_pmos w=4u l=0.13u
xbuf_mirror turn buf_right vdd vdd sg13_lv_pmos w=4u l=0.13u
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
xbuf_thirdp divout second vdd vdd sg13_lv_pmos w=4u l=0.13u

* BUFFER WIRE LOADS (estimates)
cbuf_swing swing vss 1f
cbuf_first first vss 1f
cbuf_second second vss 1f
cbuf_out divout vss 5f
.ends tultank_divider
