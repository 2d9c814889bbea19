.subckt tultank_head ct hbias msb en vdd vss
.param units_main=45 units_msb=10  ; 2.25 mA and 0.5 mA at tt, 50 uA a unit
.param unit_width=10u switch_width=4u

* CURRENT SOURCE
* The source fingers stay on whatever EN does. Switching them at the source kicks the filtered gate.
xsource_main drain_main hbias vdd vdd sg13_lv_pmos w={units_main*unit_width} l=0.5u ng={units_main}  ; long L for the mirror ratio
xsource_msb drain_msb hbias vdd vdd sg13_lv_pmos w={units_msb*unit_width} l=0.5u ng={units_msb}
cdrain_main drain_main vss 60f  ; wire load estimate
cdrain_msb drain_msb vss 20f  ; wire load estimate

* STEERING SWITCHES
xsteer_main ct enable_bar drain_main vdd sg13_lv_pmos w={units_main*switch_width} l=0.13u ng={units_main}  ; about 70 mV drop at slow
xdump_main dump enable_buf drain_main vdd sg13_lv_pmos w={units_main*switch_width} l=0.13u ng={units_main}
xsteer_msb ct level_bar drain_msb vdd sg13_lv_pmos w={units_msb*switch_width} l=0.13u ng={units_msb}
xdump_msb dump level drain_msb vdd sg13_lv_pmos w={units_msb*switch_width} l=0.13u ng={units_msb}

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

* EN AND LEVEL LOGIC
* A steering PMOS turns on late as its gate falls and turns off early as it rises. The CT gates
* therefore fall hard and the dump gates rise slowly, so the source drain always has a path.
xbar_n enable_bar en vss vss sg13_lv_nmos w=16u l=0.13u ng=8  ; fast fall, closes CT first
xbar_p enable_bar en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xinvert_n enable_mid en vss vss sg13_lv_nmos w=1u l=0.13u
xinvert_p enable_mid en vdd vdd sg13_lv_pmos w=2u l=0.13u
xbuf_n enable_buf enable_mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4  ; fast fall, opens the dump on disable
xbuf_p enable_buf enable_mid vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2  ; slow rise, dump stays on until CT takes over

xnand_na level_bar en nand_mid vss sg13_lv_nmos w=8u l=0.13u ng=4
xnand_nb nand_mid msb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xnand_pa level_bar en vdd vdd sg13_lv_pmos w=2u l=0.13u
xnand_pb level_bar msb vdd vdd sg13_lv_pmos w=2u l=0.13u
xlevel_n level level_bar vss vss sg13_lv_nmos w=2u l=0.13u
xlevel_p level level_bar vdd vdd sg13_lv_pmos w=1u l=0.13u  ; slow rise, as for the main dump
cgates enable_bar vss 20f  ; wire load estimate, each steering gate line
cgates_buf enable_buf vss 20f  ; wire load estimate

.ends tultank_head
