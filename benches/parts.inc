* Bench parts around the macro, shared by every deck
.param code=7 csens=100f test=0 scode=0 sequencer=0 kick=20u
.param bit0={vdd*(code-2*floor(code/2))} bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))} bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param sbit0={vdd*(scode-2*floor(scode/2))} sbit1={vdd*(floor(scode/2)-2*floor(scode/4))}
.param sbit2={vdd*(floor(scode/4)-2*floor(scode/8))} sbit3={vdd*(floor(scode/8)-2*floor(scode/16))}
.include spice/tultank.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xdut vdd 0 tankp tankn ct sensp iref en test code0 code1 code2 code3 scode0 scode1 scode2 scode3 divout tultank

* SUPPLY
vsupply vdd 0 {vdd}

* CENTRE-TAPPED INDUCTOR
* 2 nH end to end from two halves of 0.667 nH coupled with k = 0.5; 3.14 ohm in all gives Q 10 at 2.5 GHz
lhalfp tankp lp 0.6667n
rhalfp lp centre 1.5708
lhalfn centre ln 0.6667n
rhalfn ln tankn 1.5708
kcentre lhalfp lhalfn 0.5
vct centre ct 0

* ELECTRODE
* 200 fF of baseline plus the sensor, in series with 10 ohm, from SENSP to SENSN (the TANKN net)
cbase sensp electrode 200f
csensor sensp electrode {max(csens, 1e-18)}
relectrode electrode tankn 10

* REFERENCE CURRENT
* a current source with 1 Mohm and 1 pF of output impedance, from its own supply
vrefsupply refsupply 0 {vdd}
iref refsupply iref {iref}
rrefsource refsupply iref 1meg
crefsource iref 0 1p

* LOGIC INPUTS
* 200 ohm drivers with 100 ps edges; EN rises at 1 ns after a settled operating point
venable enable 0 pulse(0 {vdd} 1n 100p 100p 1 2)
renable enable en 200
vtest testdrive 0 {test*vdd}
rtest testdrive test 200
vcode0 codedrive0 0 {bit0}
rcode0 codedrive0 code0 200
vcode1 codedrive1 0 {bit1}
rcode1 codedrive1 code1 200
vcode2 codedrive2 0 {bit2}
rcode2 codedrive2 code2 200
vcode3 codedrive3 0 {bit3}
rcode3 codedrive3 code3 200
* A deck with sequencer=1 drives scodedrive0 to 3 from the sequencer's RTL instead.
.if (sequencer == 0)
vscode0 scodedrive0 0 {sbit0}
vscode1 scodedrive1 0 {sbit1}
vscode2 scodedrive2 0 {sbit2}
vscode3 scodedrive3 0 {sbit3}
.endif
rscode0 scodedrive0 scode0 200
rscode1 scodedrive1 scode1 200
rscode2 scodedrive2 scode2 200
rscode3 scodedrive3 scode3 200

* START-UP IMBALANCE
* 20 uA for 90 ps puts about 1 mV across the tank's 1.6 to 2.3 pF. It lands at 1.5 ns, once the
* head current has reached CT (0.4 ns after EN at the slow corner), so growth starts from 1 mV.
ikick tankn tankp pulse(0 {kick} 1.5n 5p 5p 90p 1)

* DIVOUT LOAD
xnextcell nextcell divout vdd 0 sg13g2_inv_1
cdivout divout 0 20f

* Trapezoidal integration keeps the tank's phase: at 8 ps it reads the frequency as gear does at 4 ps, in half the time.
* KLU gives the same waveforms as the default solver to eleven digits in 15% less time (tt, code 7, 40 ns).
* Newton's tolerance stays at reltol=1e-4, under which no cell stalls. The truncation-error control
* with trtol=20 is still 3.5 times tighter than ngspice's defaults (trtol=7 with reltol=1e-3), and it
* lets the deck's maximum step bind: the tran bench at 24 ps, tt, took 1289 steps and 29.2 CPU-s
* with trtol=7 against 881 steps and 21.2 s with trtol=20 for 45 ns, and read the frequency within
* 0.007% and the amplitude within 0.4 mV.
.options method=trap reltol=1e-4 trtol=20 klu
