.include tultank_latch.sp

.subckt tultank_div8 tankp tankn outp outn nbias en vdd vss

* INPUT COUPLING
xcouplep tankp clockp cap_cmim w=10u l=10u               ; 150 fF against about 33 fF of clock gates, 0.8 of the tank swing
xcouplen tankn clockn cap_cmim w=10u l=10u
cplatep clockp vss 2f                                    ; bottom plate and wire, estimate
cplaten clockn vss 2f
xbiasp clockp bias vss rhigh w=0.5u l=8u                 ; 26 kohm, high-pass corner near 30 MHz
xbiasn clockn bias vss rhigh w=0.5u l=8u

* CLOCK COMMON MODE
* The clock sits near 0.74 VDD, below the data common mode. A clock at the
* data level drives the clock pair into triode, and stage 1 then stops
* dividing at the fast corner.
xbiastop vdd bias vss rhigh w=0.5u l=2.2u                ; with the bottom leg, about 42 uA at tt
xbiasbottom bias biasfoot vss rhigh w=0.5u l=6.1u
xbiasenable biasfoot en vss vss sg13_lv_nmos w=1u l=0.13u
xbiasfilter bias vss cap_cmim w=10u l=10u                ; 150 fF holds the bias against clock kickback
cwirebias bias vss 2f                                    ; bottom plate and wire, estimate

* STAGE 1
* Stage 1 runs a 0.5 V swing so that the clock pairs of stage 2 still steer
* at 1.08 V, 85 C and a 3.1 GHz input.
xmaster1 slave1n slave1p clockp clockn master1p master1n nbias en vdd vss tultank_latch fingers=6 load=6.2u
xslave1 master1p master1n clockn clockp slave1p slave1n nbias en vdd vss tultank_latch fingers=6 load=6.2u

* STAGE 2
xmaster2 slave2n slave2p slave1p slave1n master2p master2n nbias en vdd vss tultank_latch fingers=4 load=7.5u
xslave2 master2p master2n slave1n slave1p slave2p slave2n nbias en vdd vss tultank_latch fingers=4 load=7.5u

* STAGE 3
xmaster3 outn outp slave2p slave2n master3p master3n nbias en vdd vss tultank_latch fingers=2 load=15.3u
xslave3 master3p master3n slave2n slave2p outp outn nbias en vdd vss tultank_latch fingers=2 load=15.3u
.ends tultank_div8
