.subckt tultank_amplitude tankp tankn ct control en nbias vdd vss

* SET POINT
* Two strings of like rhigh units. String A puts mid at VDD/2 (17/34). String B puts set 0.214 VDD above it
* (30/42), which regulates the differential peak to 0.45 VDD once the detector's own 5% shortfall is counted,
* and half at 26/42 for the release. Both taps see 8.5 units to AC ground and hold equal capacitors,
* so a charge step moves both alike. Each hold is split between VDD and VSS in the ratio of its tap,
* counting the couplers below, so a supply ramp or step moves both taps to their new levels at once
* rather than through the strings' 100 ns.
xstring_a1 vss string_a1 vss rhigh w=0.5u l=4u  ; 12 kohm unit
xstring_a2 string_a1 string_a2 vss rhigh w=0.5u l=4u
xstring_a3 string_a2 string_a3 vss rhigh w=0.5u l=4u
xstring_a4 string_a3 string_a4 vss rhigh w=0.5u l=4u
xstring_a5 string_a4 string_a5 vss rhigh w=0.5u l=4u
xstring_a6 string_a5 string_a6 vss rhigh w=0.5u l=4u
xstring_a7 string_a6 string_a7 vss rhigh w=0.5u l=4u
xstring_a8 string_a7 string_a8 vss rhigh w=0.5u l=4u
xstring_a9 string_a8 string_a9 vss rhigh w=0.5u l=4u
xstring_a10 string_a9 string_a10 vss rhigh w=0.5u l=4u
xstring_a11 string_a10 string_a11 vss rhigh w=0.5u l=4u
xstring_a12 string_a11 string_a12 vss rhigh w=0.5u l=4u
xstring_a13 string_a12 string_a13 vss rhigh w=0.5u l=4u
xstring_a14 string_a13 string_a14 vss rhigh w=0.5u l=4u
xstring_a15 string_a14 string_a15 vss rhigh w=0.5u l=4u
xstring_a16 string_a15 string_a16 vss rhigh w=0.5u l=4u
xstring_a17 string_a16 mid vss rhigh w=0.5u l=4u
xstring_a18 mid string_a18 vss rhigh w=0.5u l=4u
xstring_a19 string_a18 string_a19 vss rhigh w=0.5u l=4u
xstring_a20 string_a19 string_a20 vss rhigh w=0.5u l=4u
xstring_a21 string_a20 string_a21 vss rhigh w=0.5u l=4u
xstring_a22 string_a21 string_a22 vss rhigh w=0.5u l=4u
xstring_a23 string_a22 string_a23 vss rhigh w=0.5u l=4u
xstring_a24 string_a23 string_a24 vss rhigh w=0.5u l=4u
xstring_a25 string_a24 string_a25 vss rhigh w=0.5u l=4u
xstring_a26 string_a25 string_a26 vss rhigh w=0.5u l=4u
xstring_a27 string_a26 string_a27 vss rhigh w=0.5u l=4u
xstring_a28 string_a27 string_a28 vss rhigh w=0.5u l=4u
xstring_a29 string_a28 string_a29 vss rhigh w=0.5u l=4u
xstring_a30 string_a29 string_a30 vss rhigh w=0.5u l=4u
xstring_a31 string_a30 string_a31 vss rhigh w=0.5u l=4u
xstring_a32 string_a31 string_a32 vss rhigh w=0.5u l=4u
xstring_a33 string_a32 string_a33 vss rhigh w=0.5u l=4u
xstring_a34 string_a33 vdd vss rhigh w=0.5u l=4u
xstring_b1 vss string_b1 vss rhigh w=0.5u l=4u
xstring_b2 string_b1 string_b2 vss rhigh w=0.5u l=4u
xstring_b3 string_b2 string_b3 vss rhigh w=0.5u l=4u
xstring_b4 string_b3 string_b4 vss rhigh w=0.5u l=4u
xstring_b5 string_b4 string_b5 vss rhigh w=0.5u l=4u
xstring_b6 string_b5 string_b6 vss rhigh w=0.5u l=4u
xstring_b7 string_b6 string_b7 vss rhigh w=0.5u l=4u
xstring_b8 string_b7 string_b8 vss rhigh w=0.5u l=4u
xstring_b9 string_b8 string_b9 vss rhigh w=0.5u l=4u
xstring_b10 string_b9 string_b10 vss rhigh w=0.5u l=4u
xstring_b11 string_b10 string_b11 vss rhigh w=0.5u l=4u
xstring_b12 string_b11 string_b12 vss rhigh w=0.5u l=4u
xstring_b13 string_b12 string_b13 vss rhigh w=0.5u l=4u
xstring_b14 string_b13 string_b14 vss rhigh w=0.5u l=4u
xstring_b15 string_b14 string_b15 vss rhigh w=0.5u l=4u
xstring_b16 string_b15 string_b16 vss rhigh w=0.5u l=4u
xstring_b17 string_b16 string_b17 vss rhigh w=0.5u l=4u
xstring_b18 string_b17 string_b18 vss rhigh w=0.5u l=4u
xstring_b19 string_b18 string_b19 vss rhigh w=0.5u l=4u
xstring_b20 string_b19 string_b20 vss rhigh w=0.5u l=4u
xstring_b21 string_b20 string_b21 vss rhigh w=0.5u l=4u
xstring_b22 string_b21 string_b22 vss rhigh w=0.5u l=4u
xstring_b23 string_b22 string_b23 vss rhigh w=0.5u l=4u
xstring_b24 string_b23 string_b24 vss rhigh w=0.5u l=4u
xstring_b25 string_b24 string_b25 vss rhigh w=0.5u l=4u
xstring_b26 string_b25 half vss rhigh w=0.5u l=4u
xstring_b27 half string_b27 vss rhigh w=0.5u l=4u
xstring_b28 string_b27 string_b28 vss rhigh w=0.5u l=4u
xstring_b29 string_b28 string_b29 vss rhigh w=0.5u l=4u
xstring_b30 string_b29 set vss rhigh w=0.5u l=4u
xstring_b31 set string_b31 vss rhigh w=0.5u l=4u
xstring_b32 string_b31 string_b32 vss rhigh w=0.5u l=4u
xstring_b33 string_b32 string_b33 vss rhigh w=0.5u l=4u
xstring_b34 string_b33 string_b34 vss rhigh w=0.5u l=4u
xstring_b35 string_b34 string_b35 vss rhigh w=0.5u l=4u
xstring_b36 string_b35 string_b36 vss rhigh w=0.5u l=4u
xstring_b37 string_b36 string_b37 vss rhigh w=0.5u l=4u
xstring_b38 string_b37 string_b38 vss rhigh w=0.5u l=4u
xstring_b39 string_b38 string_b39 vss rhigh w=0.5u l=4u
xstring_b40 string_b39 string_b40 vss rhigh w=0.5u l=4u
xstring_b41 string_b40 string_b41 vss rhigh w=0.5u l=4u
xstring_b42 string_b41 vdd vss rhigh w=0.5u l=4u
xmid_high mid vdd cap_cmim w=20.5u l=20.5u  ; 0.625 pF, bottom plate on vdd
xmid_low mid vss cap_cmim w=16.2u l=16.2u  ; 0.39 pF
xset_high set vdd cap_cmim w=24.6u l=24.6u  ; 0.893 pF, bottom plate on vdd
xset_low set vss cap_cmim w=7.6u l=7.6u  ; 85 fF
cmid_hold mid vss 30f  ; wire load estimate, bottom plate and route
cset_hold set vss 30f  ; wire load estimate, route

* COMMON-MODE COPY
* Tank common-mode steps reach mid through the detector couplers and take the strings about 100 ns to remove.
* The same couplers from CT give set the same charge, so the set point moves with mid meanwhile.
xinject_p inject_p ct cap_cmim w=10u l=10u  ; 150 fF, as the detector couplers
xinject_n inject_n ct cap_cmim w=10u l=10u
xinject_bias_p inject_p set vss rhigh w=0.5u l=1.6u  ; 5 kohm, as the detector bias
xinject_bias_n inject_n set vss rhigh w=0.5u l=1.6u
cinject ct vss 16f  ; wire load estimate, bottom plates and route

* PEAK DETECTOR
* Each tank node is AC coupled onto mid, so the followers sit near VDD/2 whatever the tank common mode.
* The couplers are large against the follower gates to keep the attenuation near 3%.
xcouple_p gate_p tankp cap_cmim w=10u l=10u  ; 150 fF, bottom plate on the tank
xcouple_n gate_n tankn cap_cmim w=10u l=10u
ccouple_p tankp vss 8f  ; wire load estimate, bottom plate and route
ccouple_n tankn vss 8f  ; wire load estimate, bottom plate and route
xbias_p gate_p mid vss rhigh w=0.5u l=1.6u  ; 5 kohm, 0.75 ns
xbias_n gate_n mid vss rhigh w=0.5u l=1.6u
xfollow_p vdd gate_p detect vss sg13_lv_nmos w=8u l=0.13u ng=4
xfollow_n vdd gate_n detect vss sg13_lv_nmos w=8u l=0.13u ng=4
xsink_detect detect nbias vss vss sg13_lv_nmos w=1u l=2u  ; about 6 uA, droops 60 mV/ns
xhold detect vss cap_cmim w=8u l=8u  ; 100 fF
cdetect detect vss 15f  ; wire load estimate

* REPLICAS
* A follower that conducts only near its peak runs at a higher current than its average. Each replica
* has a quarter of a detector follower's width and 0.8 of the detector's sink, which puts it at the
* detector's peak density and cancels most of the rectification error.
xreplica_set vdd set replica_set vss sg13_lv_nmos w=2u l=0.13u
xsink_set replica_set nbias vss vss sg13_lv_nmos w=0.8u l=2u
xhold_set replica_set vss cap_cmim w=8u l=8u  ; as the detector hold, for supply steps
creplica_set replica_set vss 15f  ; wire load estimate
xreplica_half vdd half replica_half vss sg13_lv_nmos w=2u l=0.13u
xsink_half replica_half nbias vss vss sg13_lv_nmos w=0.8u l=2u
creplica_half replica_half vss 15f  ; wire load estimate

* LOCAL BIAS
* Four bias fingers in series give about a quarter of IREF and track it across the corners,
* where a single narrow device would not.
xlocal_feed_1 local nbias feed_1 vss sg13_lv_nmos w=2u l=0.5u
xlocal_feed_2 feed_1 nbias feed_2 vss sg13_lv_nmos w=2u l=0.5u
xlocal_feed_3 feed_2 nbias feed_3 vss sg13_lv_nmos w=2u l=0.5u
xlocal_feed_4 feed_3 nbias vss vss sg13_lv_nmos w=2u l=0.5u
xlocal local local vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2  ; 2u fingers, 6.5 uA each
clocal local vss 20f  ; wire load estimate

* ERROR AMPLIFIER
* A five-transistor OTA integrates the error onto a small capacitor. Its mirror runs at the converter's
* current density, so at balance the output sits near the mirror diode's level whatever the corner,
* and the finite gain adds only a few millivolts of offset. The OTA runs all the time, because switching
* its tail at EN would pull the control down while the amplitude is still below the set point.
xtail_error pair_error local vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4  ; 26 uA
xinput_set error_s replica_set pair_error vdd sg13_lv_pmos w=16u l=1u ng=8  ; weak inversion
xinput_detect error_out detect pair_error vdd sg13_lv_pmos w=16u l=1u ng=8
xdiode_s error_s error_s vss vss sg13_lv_nmos w=2.5u l=1u  ; the converter's density at 13 uA
xmirror_s error_out error_s vss vss sg13_lv_nmos w=2.5u l=1u
cerror_out error_out vss 5f  ; wire load estimate
xconnect_n error_out release integ vss sg13_lv_nmos w=1u l=0.13u
xconnect_p error_out release_bar integ vdd sg13_lv_pmos w=2u l=0.13u
xzero integ integ_cap vss rhigh w=0.5u l=1.3u  ; 3.7 kohm, zero at 54 MHz
xintegrator integ_cap vss cap_cmim w=22.6u l=22.6u  ; 0.8 pF, sets the loop's crossover at slow, code 15
cinteg integ vss 10f  ; wire load estimate

* CONTROL CURRENT
* The converter sinks the control current from the head's control diode, so the head's large gate sits
* on a low-impedance node and the integrator stays small.
xconvert control integ vss vss sg13_lv_nmos w=16u l=1u ng=4  ; 95 uA at the preset, 1 mA in the head at tt

* PRESET
* Until the detector first reaches the half tap the integrator is tied to a 6:16 copy of the converter,
* so it does not wind up while the tank grows. The OTA is parked on the same copy through its own
* switch, which keeps its mirror biased and carries its current, so the integrator's switch carries
* none, to avoid the OTA's current lifting the integrator through a shared switch.
* The copy carries its feed plus the OTA's whole tail, which the OTA sources as long as the tank is
* below the set point. The integrator reaches the copy through 8 kohm, so a short EN low leaves most
* of the settled control in place and the restart does not climb to the preset's overshoot.
xpreset_feed preset local vdd vdd sg13_lv_pmos w=3.2u l=0.5u  ; 10 uA, plus 26 uA from the OTA
xpreset preset preset vss vss sg13_lv_nmos w=6u l=1u ng=2
xpark_n error_out release_bar preset vss sg13_lv_nmos w=2u l=0.13u
xpark_p error_out release preset vdd sg13_lv_pmos w=4u l=0.13u
xpreset_slow preset preset_slow vss rhigh w=0.5u l=2.8u  ; 8 kohm, 11 ns with the integrator
xpreset_n integ release_bar preset_slow vss sg13_lv_nmos w=2u l=0.13u
xpreset_p integ release preset_slow vdd sg13_lv_pmos w=4u l=0.13u

* RELEASE COMPARATOR
xtail_half tail_half local vdd vdd sg13_lv_pmos w=2u l=0.5u  ; 6 uA
xhalf_detect half_a detect tail_half vdd sg13_lv_pmos w=4u l=0.5u ng=2
xhalf_replica half_b replica_half tail_half vdd sg13_lv_pmos w=4u l=0.5u ng=2
xhalf_diode half_a half_a vss vss sg13_lv_nmos w=2u l=1u
xhalf_mirror half_b half_a vss vss sg13_lv_nmos w=2u l=1u
xhalf_inv_n half_bar half_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xhalf_inv_p half_bar half_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xreached_na reached half_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
xreached_nb reached armed_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
xreached_pa reached_mid half_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
xreached_pb reached armed_bar reached_mid vdd sg13_lv_pmos w=2u l=0.13u

* ARMING DELAY
* The comparator is ignored for about 1.5 ns after EN rises, because the enable step on the tank
* common mode reaches the detector at once and can trip it while the tank is still dead.
xarm en armed vss rhigh w=0.5u l=9u  ; about 27 kohm
xarm_hold armed vss cap_cmim w=7u l=7u  ; 75 fF
xarm_reset armed en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u  ; clears at once when EN falls
xarmed_n armed_bar armed vss vss sg13_lv_nmos w=0.5u l=0.13u
xarmed_p armed_bar armed vdd vdd sg13_lv_pmos w=1u l=0.13u

* RELEASE TIMER
* A heavy code at slow can grow too slowly on the preset to reach the half tap, so about 8 ns after EN
* (15 ns at slow) the latch is set anyway. A shorter timer would release the integrator at fast before
* code 0 has grown and let it wind up.
xtimer en delay vss rhigh w=0.5u l=24u  ; about 67 kohm, 8 ns to the inverter's threshold at tt
xtimer_hold delay vss cap_cmim w=10u l=10u  ; 150 fF
xtimer_reset delay en_bar vss vss sg13_lv_nmos w=1u l=0.13u  ; empties the hold in about 0.5 ns
xlate_bar_n late_bar delay vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate_bar_p late_bar delay vdd vdd sg13_lv_pmos w=1u l=0.13u
xlate_na late late_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate_nb late en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
xlate_pa late_mid late_bar vdd vdd sg13_lv_pmos w=2u l=0.13u
xlate_pb late en_bar late_mid vdd sg13_lv_pmos w=2u l=0.13u

* RELEASE LATCH
* Set once the half tap is reached or the timer runs out. EN low clears it at once, because both
* inputs are gated by EN and the timer's hold is emptied, so a restart is held like a first start.
xen_bar_n en_bar en vss vss sg13_lv_nmos w=0.5u l=0.13u
xen_bar_p en_bar en vdd vdd sg13_lv_pmos w=1u l=0.13u
xhold_na hold reached vss vss sg13_lv_nmos w=0.5u l=0.13u
xhold_nb hold release vss vss sg13_lv_nmos w=0.5u l=0.13u
xhold_nc hold late vss vss sg13_lv_nmos w=0.5u l=0.13u
xhold_pa hold_mid reached vdd vdd sg13_lv_pmos w=2u l=0.13u
xhold_pc hold_low late hold_mid vdd sg13_lv_pmos w=2u l=0.13u
xhold_pb hold release hold_low vdd sg13_lv_pmos w=2u l=0.13u
xrelease_na release hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xrelease_nb release en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u
xrelease_pa release_mid hold vdd vdd sg13_lv_pmos w=2u l=0.13u
xrelease_pb release en_bar release_mid vdd sg13_lv_pmos w=2u l=0.13u
xrelease_bar_n release_bar release vss vss sg13_lv_nmos w=0.5u l=0.13u
xrelease_bar_p release_bar release vdd vdd sg13_lv_pmos w=1u l=0.13u

* FAST DOWN PATH
* A transconductor whose output is rectified against a fixed sink, so it is zero up to about 10% above
* the set point and grows in proportion beyond it. It drives a shunt that takes head current from CT
* within a nanosecond, where the head's control diode, which carries the controlled part's 2 pF gate,
* would be too slow. The shunt only acts while the integrator catches up.
xtail_fast tail_fast local vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4  ; 26 uA
xfast_detect vss detect tail_fast vdd sg13_lv_pmos w=16u l=0.5u ng=8  ; weak inversion for a sharp knee
xfast_replica shunt_gate replica_set tail_fast vdd sg13_lv_pmos w=16u l=0.5u ng=8
xoffset_feed offset_ref local vdd vdd sg13_lv_pmos w=5.6u l=0.5u ng=3  ; 0.7 of the tail
xoffset_ref offset_ref offset_ref vss vss sg13_lv_nmos w=2u l=0.5u
xoffset shunt_gate offset_ref vss vss sg13_lv_nmos w=2u l=0.5u
xshunt_diode shunt_gate shunt_gate vss vss sg13_lv_nmos w=1u l=0.13u
xshunt ct shunt_gate vss vss sg13_lv_nmos w=100u l=0.13u ng=50  ; 1:100, up to 0.8 mA
cshunt_gate shunt_gate vss 5f  ; wire load estimate
cshunt ct vss 20f  ; wire load estimate, route to CT

.ends tultank_amplitude
