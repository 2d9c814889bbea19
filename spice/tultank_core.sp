.include tultank_pair.sp
.include tultank_varunit.sp
.include tultank_vardrv.sp

.subckt tultank_core tankp tankn code0 code1 code2 code3 scode0 scode1 scode2 scode3 test msb vdd vss

* PAIR
xpair tankp tankn vss tultank_pair

* DRIVERS
xdrv0 code0 scode0 test gdrv0 sdrv0 vdd vss tultank_vardrv
xdrv1 code1 scode1 test gdrv1 sdrv1 vdd vss tultank_vardrv
xdrv2 code2 scode2 test gdrv2 sdrv2 vdd vss tultank_vardrv
xdrv3 code3 scode3 test msb sdrv3 vdd vss tultank_vardrv

* BIT 0 BIAS, 8 UNIT RESISTORS A SIDE
xrg0_1 gdrv0 g0_1 vss rhigh w=0.5u l=1u ; 3.6 kohm unit
xrg0_2 g0_1 g0_2 vss rhigh w=0.5u l=1u
xrg0_3 g0_2 g0_3 vss rhigh w=0.5u l=1u
xrg0_4 g0_3 g0_4 vss rhigh w=0.5u l=1u
xrg0_5 g0_4 g0_5 vss rhigh w=0.5u l=1u
xrg0_6 g0_5 g0_6 vss rhigh w=0.5u l=1u
xrg0_7 g0_6 g0_7 vss rhigh w=0.5u l=1u
xrg0_8 g0_7 g0 vss rhigh w=0.5u l=1u
xrs0_1 sdrv0 s0_1 vss rhigh w=0.5u l=1u
xrs0_2 s0_1 s0_2 vss rhigh w=0.5u l=1u
xrs0_3 s0_2 s0_3 vss rhigh w=0.5u l=1u
xrs0_4 s0_3 s0_4 vss rhigh w=0.5u l=1u
xrs0_5 s0_4 s0_5 vss rhigh w=0.5u l=1u
xrs0_6 s0_5 s0_6 vss rhigh w=0.5u l=1u
xrs0_7 s0_6 s0_7 vss rhigh w=0.5u l=1u
xrs0_8 s0_7 s0 vss rhigh w=0.5u l=1u

* BIT 1 BIAS, 4 UNIT RESISTORS A SIDE
xrg1_1 gdrv1 g1_1 vss rhigh w=0.5u l=1u
xrg1_2 g1_1 g1_2 vss rhigh w=0.5u l=1u
xrg1_3 g1_2 g1_3 vss rhigh w=0.5u l=1u
xrg1_4 g1_3 g1 vss rhigh w=0.5u l=1u
xrs1_1 sdrv1 s1_1 vss rhigh w=0.5u l=1u
xrs1_2 s1_1 s1_2 vss rhigh w=0.5u l=1u
xrs1_3 s1_2 s1_3 vss rhigh w=0.5u l=1u
xrs1_4 s1_3 s1 vss rhigh w=0.5u l=1u

* BIT 2 BIAS, 2 UNIT RESISTORS A SIDE
xrg2_1 gdrv2 g2_1 vss rhigh w=0.5u l=1u
xrg2_2 g2_1 g2 vss rhigh w=0.5u l=1u
xrs2_1 sdrv2 s2_1 vss rhigh w=0.5u l=1u
xrs2_2 s2_1 s2 vss rhigh w=0.5u l=1u

* BIT 3 BIAS, 1 UNIT RESISTOR A SIDE
xrg3_1 msb g3 vss rhigh w=0.5u l=1u
xrs3_1 sdrv3 s3 vss rhigh w=0.5u l=1u

* BIT 0 UNITS
xb0_1 tankp tankn g0 s0 vss tultank_varunit

* BIT 1 UNITS
xb1_1 tankp tankn g1 s1 vss tultank_varunit
xb1_2 tankp tankn g1 s1 vss tultank_varunit

* BIT 2 UNITS
xb2_1 tankp tankn g2 s2 vss tultank_varunit
xb2_2 tankp tankn g2 s2 vss tultank_varunit
xb2_3 tankp tankn g2 s2 vss tultank_varunit
xb2_4 tankp tankn g2 s2 vss tultank_varunit

* BIT 3 UNITS
xb3_1 tankp tankn g3 s3 vss tultank_varunit
xb3_2 tankp tankn g3 s3 vss tultank_varunit
xb3_3 tankp tankn g3 s3 vss tultank_varunit
xb3_4 tankp tankn g3 s3 vss tultank_varunit
xb3_5 tankp tankn g3 s3 vss tultank_varunit
xb3_6 tankp tankn g3 s3 vss tultank_varunit
xb3_7 tankp tankn g3 s3 vss tultank_varunit
xb3_8 tankp tankn g3 s3 vss tultank_varunit

.ends tultank_core
