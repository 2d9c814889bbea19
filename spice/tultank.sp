.include tultank_core.sp
.include tultank_divider.sp
.include tultank_amplitude.sp

* tultank top level
* SENSN is bonded to the TANKN net, so the electrode's far side is tankn here.
.subckt tultank vdd vss tankp tankn ct sensp iref en test code0 code1 code2 code3 scode0 scode1 scode2 scode3 divout

* BIAS, HEAD AND AMPLITUDE LOOP
xbias iref hbias nbias vdd vss tultank_bias
xhead ct hbias control en vdd vss tultank_head
xamplitude tankp tankn ct control en nbias vdd vss tultank_amplitude

* TANK
* The core's msb pin, bit 3's gate drive, has no load at the top level and is left open.
xcore tankp tankn code0 code1 code2 code3 scode0 scode1 scode2 scode3 test msb vdd vss tultank_core
xsense tankp tankn sensp test vdd vss tultank_sense

* COUNTING OUTPUT
xdivider tankp tankn divout nbias en vdd vss tultank_divider

* WIRE LOAD ESTIMATES
cwirep tankp vss 40f   ; estimate: tank routing to the sense block and divider
cwiren tankn vss 40f   ; estimate: tank routing to the sense block and divider
cwirect ct vss 100f    ; estimate: head to centre-tap pad
csensp sensp vss 30f   ; estimate: sense block to SENSP pad
ccontrol control vss 30f  ; estimate: loop output to the head
.ends tultank
