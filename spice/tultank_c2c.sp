.subckt tultank_c2c inp inn out nbias en vdd vss

* INPUT PAIR
xinputp left inp common vss sg13_lv_nmos w=4u l=0.13u    ; steers fully on the 0.4 V swing of stage 3
xinputn right inn common vss sg13_lv_nmos w=4u l=0.13u
xenable common en tail vss sg13_lv_nmos w=4u l=0.13u
xtail tail nbias vss vss sg13_lv_nmos w=4u l=0.5u ng=2   ; 100 uA, two 2u fingers of the bias diode

* MIRROR LOADS
xloadp left left vdd vdd sg13_lv_pmos w=4u l=0.13u       ; wide for a low diode drop at the slow corner
xloadn right right vdd vdd sg13_lv_pmos w=4u l=0.13u

* PUSH-PULL OUTPUT
* Both halves of the pair are mirrored to the output, so swing is pulled up
* and down by the same current. A single mirror load leaves swing above
* 0.6 V at its low level and skews the duty cycle.
xpullup swing left vdd vdd sg13_lv_pmos w=4u l=0.13u
xmirror turn right vdd vdd sg13_lv_pmos w=4u l=0.13u
xturn turn turn vss vss sg13_lv_nmos w=2u l=0.13u        ; half the PMOS width for equal pull strength
xpulldown swing turn vss vss sg13_lv_nmos w=2u l=0.13u

* PARK
xpark swing en vdd vdd sg13_lv_pmos w=1u l=0.13u         ; holds swing high with en low, so out stays low

* INVERTERS
xfirstn first swing vss vss sg13_lv_nmos w=0.5u l=0.13u  ; small, to load swing lightly
xfirstp first swing vdd vdd sg13_lv_pmos w=1u l=0.13u
xsecondn second first vss vss sg13_lv_nmos w=1u l=0.13u  ; taper of two
xsecondp second first vdd vdd sg13_lv_pmos w=2u l=0.13u
xthirdn out second vss vss sg13_lv_nmos w=2u l=0.13u     ; drives one cell input and 20 fF
xthirdp out second vdd vdd sg13_lv_pmos w=4u l=0.13u

* WIRE LOADS (estimates)
cwireswing swing vss 1f
cwirefirst first vss 1f
cwiresecond second vss 1f
cwireout out vss 5f
.ends tultank_c2c
