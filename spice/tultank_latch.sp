.subckt tultank_latch dp dn ckp ckn qp qn nbias en vdd vss fingers=6 load=6.2u

* LOADS
xloadp vdd qp vss rppd w=1u l={load}                     ; 1.66 kohm at 6.2u, 0.5 V swing at 300 uA
xloadn vdd qn vss rppd w=1u l={load*1.02}

* The qn load is 2% long to give every stage a defined way out of its balanced
* state at enable. Without it an ideal, noiseless stage can stay balanced.

* TRACK PAIR
xtrackp qn dp track vss sg13_lv_nmos w=8u l=0.13u        ; low overdrive, so 0.3 V of input switches it fully
xtrackn qp dn track vss sg13_lv_nmos w=8u l=0.13u

* HOLD PAIR
xholdp qn qp hold vss sg13_lv_nmos w=8u l=0.13u          ; 4u held only 140 mV of the 300 mV swing
xholdn qp qn hold vss sg13_lv_nmos w=8u l=0.13u

* CLOCK PAIR
xclockp track ckp common vss sg13_lv_nmos w=8u l=0.13u   ; 16u loaded the coupling caps and lost the fast corner at 2 GHz
xclockn hold ckn common vss sg13_lv_nmos w=8u l=0.13u

* TAIL
xenable common en tail vss sg13_lv_nmos w=8u l=0.13u     ; above the tail, so the mirror ratio holds; about 20 mV drop
xtail tail nbias vss vss sg13_lv_nmos w={fingers*2e-6} l=0.5u ng={fingers} ; 2u fingers of the bias diode, fingers times IREF

* WIRE LOADS (estimates)
cwireqp qp vss 3f
cwireqn qn vss 3f
cwiretrack track vss 1f
cwirehold hold vss 1f
cwirecommon common vss 1f
.ends tultank_latch
