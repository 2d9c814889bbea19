.subckt tultank_pair tankp tankn vss

* CROSS-COUPLED PAIR
xleft tankp tankn vss vss sg13_lv_nmos w=100u l=0.13u ng=50 ; loop gain about 2 at slow, code 15
xright tankn tankp vss vss sg13_lv_nmos w=100u l=0.13u ng=50

.ends tultank_pair
