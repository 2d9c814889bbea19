.subckt tultank_head ct hbias control en vdd vss
.param units_fixed=33 units_control=32  ; 1.65 mA fixed at tt; the controlled part needs 0.4 to 1.9 mA
.param unit_width=10u switch_width=4u

* CURRENT SOURCES
* The source fingers stay on whatever EN does. Switching them at the source kicks the filtered gate.
xsource_fixed drain_fixed hbias vdd vdd sg13_lv_pmos w={units_fixed*unit_width} l=0.5u ng={units_fixed}  ; long L for the mirror ratio
xsource_control drain_control control vdd vdd sg13_lv_pmos w={units_control*unit_width} l=0.5u ng={units_control}  ; the fixed part's fingers
cdrain_fixed drain_fixed vss 50f  ; wire load estimate
cdrain_control drain_control vss 70f  ; wire load estimate

* CONTROL MIRROR
* The amplitude loop sinks its control current from this diode. At a short L the drain-induced lowering
* moved the ratio from 14 at slow to 21 at fast, so the controlled part uses the fixed part's fingers.
xcontrol_diode control control vdd vdd sg13_lv_pmos w={3*unit_width} l=0.5u ng=3  ; 3:32

* STEERING SWITCHES
xsteer_fixed ct enable_bar drain_fixed vdd sg13_lv_pmos w={units_fixed*switch_width} l=0.13u ng={units_fixed}  ; about 70 mV drop at slow
xdump_fixed dump enable_buf drain_fixed vdd sg13_lv_pmos w={units_fixed*switch_width} l=0.13u ng={units_fixed}
xsteer_control ct enable_bar drain_control vdd sg13_lv_pmos w={units_control*switch_width} l=0.13u ng={units_control}
xdump_control dump enable_buf drain_control vdd sg13_lv_pmos w={units_control*switch_width} l=0.13u ng={units_control}

* DUMP LOAD
* Same current density as the pair at balance, so the dump node sits near CT and the source drain barely moves.
xload dump dump vss vss sg13_lv_nmos w=200u l=0.13u ng=40
cdump dump vss 60f  ; wire load estimate

* PRE-BIAS WHILE DISABLED
* With the head in its dump path nothing else sets the DC level of CT and the tank. A 10 kohm pull-up
* holds CT near the pair's threshold instead, where the pair draws 0.1 mA at most and the tank does not oscillate.
* The enable step that the sense and bank coupling capacitors pass on is then about 0.2 V, not 0.6 V.
xprebias_switch prebias en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; on while EN is low, a few kohm at most
xprebias prebias ct vss rhigh w=0.5u l=3.2u  ; about 10 kohm, 0.45 V on CT at slow and 0.29 V at fast

* EN LOGIC
* A steering PMOS turns on late as its gate falls and turns off early as it rises. The CT gates
* therefore fall hard and the dump gates rise slowly, so the source drains always have a path.
xbar_n enable_bar en vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; fast fall, closes CT first
xbar_p enable_bar en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xinvert_n enable_mid en vss vss sg13_lv_nmos w=1u l=0.13u
xinvert_p enable_mid en vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuf_n enable_buf enable_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; fast fall, opens the dump on disable
xbuf_p enable_buf enable_mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; slow rise, dump stays on until CT takes over
cgates enable_bar vss 30f  ; wire load estimate, each steering gate line
cgates_buf enable_buf vss 30f  ; wire load estimate

.ends tultank_head
