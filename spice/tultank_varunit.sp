.subckt tultank_varunit tankp tankn g sd vss

* COUPLING CAPACITORS
* The bottom plates face the tank nodes, so their parasitic adds a fixed load instead of a code-dependent one.
xcouplep g tankp cap_cmim w=14u l=14u ; 294 fF, about a fifth of the varactor's on capacitance
xcouplen sd tankn cap_cmim w=14u l=14u

* VARACTOR
* The device is made wide so that its gate-bulk and junction capacitance take about a third of the swing off an off unit, which already holds VDD.
xvaractor sd g sd vss sg13_lv_nmos w=72u l=2u ng=36 ; 1.5 pF on, long channel for an on/off ratio near 6

* WIRE LOAD ESTIMATES
cbottomp tankp vss 2f ; estimate, bottom plate and strap
cbottomn tankn vss 2f ; estimate, bottom plate and strap
cgate g vss 1f ; estimate
csourcedrain sd vss 1f ; estimate

.ends tultank_varunit
