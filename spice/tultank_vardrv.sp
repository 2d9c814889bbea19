.subckt tultank_vardrv code scode test gdrv sdrv vdd vss

* TEST INVERTER
xtestbn testb test vss vss sg13_lv_nmos w=0.5u l=0.13u
xtestbp testb test vdd vdd sg13_lv_pmos w=1u l=0.13u

* CODE SELECT
xcodena codenand code codestack vss sg13_lv_nmos w=1u l=0.13u
xcodenb codestack testb vss vss sg13_lv_nmos w=1u l=0.13u
xcodepa codenand code vdd vdd sg13_lv_pmos w=1u l=0.13u
xcodepb codenand testb vdd vdd sg13_lv_pmos w=1u l=0.13u

xscodena scodenand scode scodestack vss sg13_lv_nmos w=1u l=0.13u
xscodenb scodestack test vss vss sg13_lv_nmos w=1u l=0.13u
xscodepa scodenand scode vdd vdd sg13_lv_pmos w=1u l=0.13u
xscodepb scodenand test vdd vdd sg13_lv_pmos w=1u l=0.13u

xselectna select codenand selectstack vss sg13_lv_nmos w=1u l=0.13u
xselectnb selectstack scodenand vss vss sg13_lv_nmos w=1u l=0.13u
xselectpa select codenand vdd vdd sg13_lv_pmos w=1u l=0.13u
xselectpb select scodenand vdd vdd sg13_lv_pmos w=1u l=0.13u

xselectbn selectb select vss vss sg13_lv_nmos w=0.5u l=0.13u
xselectbp selectb select vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT INVERTERS
* Both outputs come from equal inverters so the gate and source-drain strings see the same source resistance.
xgaten gdrv selectb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; well under one unit rhigh
xgatep gdrv selectb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xsdn sdrv select vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xsdp sdrv select vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

.ends tultank_vardrv
