tultank model noise: noise currents of the active devices at their operating point, code 7
* models.inc holds the corner's models and parameters, parts.inc the bench parts around the macro,
* and run.inc the code, the sensor and freq, the tank frequency.
.include models.inc
.include parts.inc
.include run.inc

* At slow the operating point falls back to ngspice's transient, which stalls on the drawn rhigh
* strings under the trapezoidal rule of the other benches, so this deck alone runs gear.
* The bench parts choose KLU, which breaks .noise, so this deck takes the default solver back.
.options method=gear sparse

vfrequency frequency 0 {freq}
rfrequency frequency 0 1k
* .noise wants an input source with an AC value; this one drives only its own resistor.
vinput input 0 dc 0 ac 1
rinput input 0 1k

* LOOP CONTROL
* With no swing at DC the loop's integrator would sit at its limit and the head at its largest current.
* The integrator node is held at its mean in the oscillating run instead, so the head carries its own current.
vintegrator xdut.xamplitude.integ 0 {integ}

* AC SHORTS
* The tank nodes and CT are held at their DC levels by 1 nF each, so each short carries the
* short-circuit noise current of its node. The outputs read 1 V per A.
vshortp tankp shortp 0
cshortp shortp 0 1n
vshortn tankn shortn 0
cshortn shortn 0 1n
vshortct ct shortct 0
cshortct shortct 0 1n
hdiffp diff half vshortp 0.5
hdiffn half 0 vshortn -0.5
hcentre centre_out 0 vshortct 1

* POLY RESISTOR CHECK
* One rhigh and one rppd resistor fed from current sources, to show that they make thermal noise.
irhigh 0 rhighcheck 1u
xrhigh rhighcheck 0 0 rhigh w=0.5u l=10u
irppd 0 rppdcheck 10u
xrppd rppdcheck 0 0 rppd w=0.5u l=10u

.control
set num_threads=1
option numdgt=10

* EN is held high, so the head feeds CT and the pair sits balanced.
let high = @vsupply[dc]
alter @venable[pulse] = [ $&high $&high 0 100p 100p 1 2 ]
let f0 = @vfrequency[dc]
let f2 = 2 * f0
op
print v(ct) i(vct) v(rhighcheck) v(rppdcheck) > noise_op.txt

noise v(diff) vinput lin 1 $&f0 $&f0 1
print all > noise_diff.txt
destroy all
noise v(centre_out) vinput lin 1 $&f2 $&f2 1
print all > noise_centre.txt
destroy all
noise v(rhighcheck) vinput lin 1 1meg 1meg 1
print all > noise_rhigh.txt
destroy all
noise v(rppdcheck) vinput lin 1 1meg 1meg 1
print all > noise_rppd.txt
.endc
.end
