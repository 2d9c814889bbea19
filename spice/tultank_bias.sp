.subckt tultank_bias iref hbias nbias vdd vss

* REFERENCE DIODE
* One finger carries exactly IREF. Every tail in the macro counts fingers of this device.
xdiode iref nbias vss vss sg13_lv_nmos w=2u l=0.5u ng=1
cdiode iref vss 20f  ; wire load estimate, IREF pin route
xlink iref nbias vss rppd w=0.5u l=0.5u  ; gate line link, carries no DC current

* NMOS SINK TO PMOS LEG
xsink hraw nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=5  ; 5 x IREF, 250 uA at tt

* PMOS REFERENCE LEG
* Source fingers match the head fingers, and the always-on switch matches the head's steering switch.
xsource leg hraw vdd vdd sg13_lv_pmos w=50u l=0.5u ng=5  ; 5 head units of 10u/0.5u
xswitch hraw vss leg vdd sg13_lv_pmos w=20u l=0.13u ng=5  ; 5 steering units of 4u/0.13u, gate held on
cleg leg vss 5f  ; wire load estimate
craw hraw vss 15f  ; wire load estimate

* HEAD GATE FILTER
xfilter hraw hbias vss rhigh w=0.5u l=14.7u  ; about 40 kohm
xhold hbias vdd cap_cmim w=36u l=36u  ; about 1.9 pF, bottom plate on vdd
chold vdd vss 40f  ; wire load estimate, bottom plate of the hold capacitor
chbias hbias vss 50f  ; wire load estimate, route to the head

* FAST START
* A fast supply ramp lifts hbias with VDD through the hold, and the filter alone would take about
* 76 ns to bring it back. One head finger compares its current with 0.8 IREF, and while it is lower
* the bypass shorts the filter, so the leg's diode sets hbias within a few nanoseconds. In normal
* operation the finger carries IREF, the compare node sits near VDD and the bypass is off.
xstart_sense starved hbias vdd vdd sg13_lv_pmos w=10u l=0.5u  ; one head finger, IREF when settled
xstart_sink starved nbias vss vss sg13_lv_nmos w=1.6u l=0.5u  ; 0.8 of the reference finger
xstarving_n starving starved vss vss sg13_lv_nmos w=0.5u l=0.13u
xstarving_p starving starved vdd vdd sg13_lv_pmos w=1u l=0.13u
xbypass_p hraw starved hbias vdd sg13_lv_pmos w=10u l=0.13u ng=2  ; passes hbias near VDD
xbypass_n hraw starving hbias vss sg13_lv_nmos w=10u l=0.13u ng=2  ; passes hbias near its final level
cstarved starved vss 5f  ; wire load estimate

.ends tultank_bias
