.subckt tultank_sense tankp tankn sensp test vdd vss

* TEST LEVELS
xtest_n test_bar test vss vss sg13_lv_nmos w=1u l=0.13u
xtest_p test_bar test vdd vdd sg13_lv_pmos w=2u l=0.13u
xsense_gate_n sense_gate test vss vss sg13_lv_nmos w=1u l=0.13u
xsense_gate_p sense_gate test vdd vdd sg13_lv_pmos w=2u l=0.13u
ctest_bar test_bar vss 5f  ; wire load estimate
csense_gate sense_gate vss 10f  ; wire load estimate

* SENSOR SWITCH
* No switch with its channel at the tank common mode holds 20 ohm over the swing at the slow corner.
* The switch is therefore AC coupled from TANKP and its channel is biased just above VSS, so its gate drive stays close to VDD.
xcouple tankp sense_side cap_cmim w=82u l=82u  ; about 10 pF, passes about 89% of the electrode step
ccouple sense_side vss 70f  ; wire load estimate, bottom plate of the coupling capacitor
xswitch sense_side switch_gate sensp vss sg13_lv_nmos w=120u l=0.13u ng=24  ; under 20 ohm up to 0.45 V on the channel at slow
csensp sensp vss 30f  ; wire load estimate, SENSP pad route

* SWITCH GATE
* The gate is fed through rhigh and held by a small capacitor, so it follows about half of the channel swing.
* This keeps Vgs nearly constant and removes most of the gate capacitance from the tank, while the gate
* stays under the kit's 1.6 V gate-to-bulk limit at the largest amplitude.
xgate_feed sense_gate switch_gate vss rhigh w=0.5u l=18.4u  ; about 50 kohm
xgate_hold switch_gate vss cap_cmim w=11u l=11u  ; about 180 fF, near the switch gate capacitance
cgate_hold switch_gate vss 5f  ; wire load estimate

* SENSOR CHANNEL BIAS
* The channel sits near VDD/11 when the switch is on, so its lowest point stays within 0.3 V of VSS at the
* largest amplitude, and at VDD/2 when it is off, so the off switch never conducts on a peak.
* The tank common mode steps by about 0.2 V at enable and the 10 pF coupling capacitor carries the step onto
* the channel. A low-impedance on-state bias and 2 kohm holds restore it with a time constant of about 25 ns,
* and the holds add about 1% to the tank loss.
xsense_hold_a sense_side sense_bias vss rppd w=0.5u l=3.85u  ; about 2 kohm
xsense_hold_b sensp sense_bias vss rppd w=0.5u l=3.85u
xsense_top vdd sense_bias vss rhigh w=0.5u l=73.5u  ; about 200 kohm, VDD/2 when off
xsense_bottom sense_bias vss vss rhigh w=0.5u l=73.5u
xsense_feed sense_feed test vdd vdd sg13_lv_pmos w=4u l=0.13u
xsense_upper sense_feed sense_bias vss rppd w=0.5u l=19.2u  ; about 10 kohm
xsense_lower sense_bias sense_drop vss rppd w=1u l=3.85u  ; about 1 kohm, VDD/11 when on, 110 uA
xsense_drop sense_drop test_bar vss vss sg13_lv_nmos w=4u l=0.13u
csense_bias sense_bias vss 10f  ; wire load estimate

* REFERENCE CAPACITOR
* Two 600 fF halves in series give the 300 fF reference, with the switch at the differential virtual ground.
xreference_p tankp refa cap_cmim w=20u l=20u  ; 600 fF
xreference_n tankn refb cap_cmim w=20u l=20u  ; 600 fF
creference_a refa vss 8f  ; wire load estimate, bottom plate
creference_b refb vss 8f  ; wire load estimate, bottom plate
xreference_switch refa test_buf refb vss sg13_lv_nmos w=20u l=0.13u ng=4  ; series resistance well under the 210 ohm of 300 fF at 2.5 GHz
xbuf_n test_buf test_bar vss vss sg13_lv_nmos w=1u l=0.13u
xbuf_p test_buf test_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
ctest_buf test_buf vss 5f  ; wire load estimate

* REFERENCE CHANNEL BIAS
* Held at VSS when the reference is in and at VDD/2 when it is out, to avoid the off switch
* being pulled below VSS by the tank swing and turning on at the peaks.
xreference_hold_a refa reference_bias vss rhigh w=0.5u l=7.4u  ; about 20 kohm, restores the enable step quickly
xreference_hold_b refb reference_bias vss rhigh w=0.5u l=7.4u
xreference_top vdd reference_bias vss rhigh w=0.5u l=73.5u  ; about 200 kohm
xreference_bottom reference_bias vss vss rhigh w=0.5u l=73.5u
xreference_clamp reference_bias test_buf vss vss sg13_lv_nmos w=2u l=0.13u
creference_bias reference_bias vss 10f  ; wire load estimate

.ends tultank_sense
