.subckt tultank_varunit tankp tankn g sd vss

* COUPLING CAPACITORS
* The bottom plates face the tank nodes, so their parasitic adds a fixed load instead of a code-dependent one.
xcouplep channelp tankp cap_cmim w=13.3u l=13.3u ; 265 fF, sets the off share with the varactor's off capacitance
xcouplen channeln tankn cap_cmim w=13.3u l=13.3u

* VARACTORS
* Two varactors share the gate, which sits at the differential virtual ground, so each off device carries
* only its own half of the unit's swing. A single device between the coupling capacitors would have its gate
* held by its own gate-bulk capacitance and take the whole half swing on one junction side.
xvaractorp channelp g channelp vss sg13_lv_nmos w=228u l=2u ng=114 ; off share 0.31 at tt, 2 um fingers
xvaractorn channeln g channeln vss sg13_lv_nmos w=228u l=2u ng=114

* CHANNEL BIAS
* Each channel takes the SD level through its own resistor, so the two halves stay apart at the tank frequency.
xbiasp channelp sd vss rhigh w=0.5u l=12u ; about 40 kohm, costs under 2% of the tank loss
xbiasn channeln sd vss rhigh w=0.5u l=12u

.ends tultank_varunit
