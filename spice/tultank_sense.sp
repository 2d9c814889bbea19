.subckt tultank_sense tankp tankn sensp test vdd vss

* TEST LEVELS
xtest_n test_bar test vss vss sg13_lv_nmos w=1u l=0.13u
xtest_p test_bar test vdd vdd sg13_lv_pmos w=2u l=0.13u
xsense_gate_n sense_gate test vss vss sg13_lv_nmos w=2u l=0.13u  ; with the gate feed, about 0.6 ns on the switch gate
xsense_gate_p sense_gate test vdd vdd sg13_lv_pmos w=4u l=0.13u

* SENSOR SWITCH
* No switch with its channel at the tank common mode holds 20 ohm over the swing at the slow corner.
* The switch is therefore AC coupled from TANKP and its channel is biased just above VSS, so its gate drive stays close to VDD.
* The 10 pF is drawn as two halves in parallel, since the kit allows at most 5625 um2 in one MIM (MIM.g).
xcouple_a tankp sense_side cap_cmim w=58u l=58u  ; with its twin about 10 pF, passes about 89% of the electrode step
xcouple_b tankp sense_side cap_cmim w=58u l=58u
xswitch sense_side switch_gate sensp vss sg13_lv_nmos w=120u l=0.13u ng=24  ; under 20 ohm up to 0.45 V on the channel at slow
* Drawn, the path's series resistance at 2.5 GHz is 7.73, 10.25 and 7.18 ohm at tt, slow and fast on the extracted
* layout, against 7.09, 9.54 and 6.53 ohm on this schematic (sense_block bench, TEST low). The wiring's resistance
* gives 0.46 to 0.58 ohm of the difference and the drawn capacitance the rest.

* SWITCH GATE
* The gate is fed through rppd and held by a small capacitor, so it follows about half of the channel swing.
* This keeps Vgs nearly constant and removes most of the gate capacitance from the tank, while the gate
* stays under the kit's 1.6 V gate-to-bulk limit at the largest amplitude. A switch that turns on slowly
* spends nanoseconds near 200 ohm, where it takes more loss from the tank than the head can replace.
xgate_feed sense_gate switch_gate vss rppd w=0.5u l=1.9u  ; about 1 kohm, so the switch crosses 200 ohm within a nanosecond
xgate_hold switch_gate vss cap_cmim w=11u l=11u  ; about 180 fF, near the switch gate capacitance

* SENSOR CHANNEL BIAS
* One divider holds the channel at VDD/10 in both modes, so the switch turns on with its channel in place.
* In TEST mode the off switch's channel then dips to about -0.15 V on the negative peaks at fast. It stays
* off there, and the electrode moves the TEST-mode frequency by under 3 MHz from 0 to 200 fF.
* The tank common mode steps by about 0.2 V at enable and the 10 pF coupling capacitor carries the step onto
* the channel. The divider and the 2 kohm holds restore it with a time constant of about 25 ns, and the
* holds add about 1% to the tank loss.
xsense_hold_a sense_side sense_bias vss rppd w=0.5u l=3.85u  ; about 2 kohm
xsense_hold_b sensp sense_bias vss rppd w=0.5u l=3.85u
xsense_upper vdd sense_bias vss rppd w=0.5u l=19.2u  ; about 10 kohm
xsense_lower sense_bias vss vss rppd w=1u l=4.4u  ; about 1.15 kohm, VDD/10 at about 110 uA

* REFERENCE CAPACITOR
* Two 600 fF halves in series give the 300 fF reference, with the switch at the differential virtual ground.
* The switch opens over a few tank cycles. Opened within one cycle, it would leave each half charged
* to the tank voltage of that instant, and one channel would start up to 0.45 V below VSS.
xreference_p tankp refa cap_cmim w=20u l=20u  ; 600 fF
xreference_n tankn refb cap_cmim w=20u l=20u  ; 600 fF
xreference_switch refa reference_gate refb vss sg13_lv_nmos w=20u l=0.13u ng=4  ; series resistance well under the 210 ohm of 300 fF at 2.5 GHz
xbuf_n test_buf test_bar vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p test_buf test_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
xreference_gate_feed test_buf reference_gate vss rhigh w=0.5u l=1.6u  ; about 5 kohm
xreference_gate_hold reference_gate vss cap_cmim w=7u l=7u  ; 75 fF, about 0.5 ns with the feed and the switch gate

* REFERENCE CHANNEL BIAS
* Held at VSS when the reference is in and at VDD/2 when it is out, to avoid the off switch
* being pulled below VSS by the tank swing and turning on at the peaks. When TEST falls the divider
* and the holds lift both channels to VDD/2 with a time constant of about 9 ns. The holds and the
* switch gate's feed add about 1% to the head current.
xreference_hold_a refa reference_bias vss rppd w=0.5u l=19.2u  ; about 10 kohm, with the divider 9 ns on 2 x 600 fF
xreference_hold_b refb reference_bias vss rppd w=0.5u l=19.2u
xreference_feed reference_feed test vdd vdd sg13_lv_pmos w=4u l=0.13u
xreference_top reference_feed reference_bias vss rppd w=0.5u l=9.5u  ; about 5 kohm, 120 uA out of TEST
xreference_bottom reference_bias vss vss rppd w=0.5u l=9.5u
xreference_clamp reference_bias test_buf vss vss sg13_lv_nmos w=2u l=0.13u

* RESTORE FOLLOWERS
* Out of TEST a follower on each channel sources current whenever the channel dips to VSS. When TEST
* falls with no sensor the amplitude rises by up to half before the loop pulls it down, faster than the
* bias can lift the channels, and the followers keep them off the junctions' turn-on. Their gate sits
* one Vgs above VSS at every corner, so with the channels near VDD/2 they stay off.
xrestore_a vdd restore_bias refa vss sg13_lv_nmos w=10u l=0.13u  ; lifts a 600 fF half by 0.2 V within a few cycles
xrestore_b vdd restore_bias refb vss sg13_lv_nmos w=10u l=0.13u
xrestore_diode restore_bias restore_bias vss vss sg13_lv_nmos w=1u l=0.13u  ; a tenth of a follower
xrestore_feed test_bar restore_bias vss rhigh w=0.5u l=18.4u  ; about 50 kohm, 10 to 20 uA, settled 2 ns after TEST falls

.ends tultank_sense
