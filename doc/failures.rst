Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures name
the run that showed them, and whether it simulated the schematic or the extracted layout.

Tank resistance above the plan
------------------------------

At a 5.5 mA head the amplitude came out near 0.9 V at every code at tt, and every off
varactor peaked at 1.72 to 1.80 V against the kit's 1.6 V. The plan assumed a tank
resistance of 155 to 205 ohm; the bank's real loss is lower, so the tank is about 240 to
300 ohm and the pair is voltage-limited at that current. The head was cut to 55 units of
50 uA (2.75 mA at tt), which gives about 0.5 V at tt. Found in the core's scratch bank
runs at tt with an ideal head current.

Off varactor carrying most of the swing
---------------------------------------

With the coupling capacitors equal to the varactor's on capacitance, an off varactor
took 0.89 of the differential swing, because the coupling capacitors dwarf its off
capacitance. The coupling capacitors are now about a fifth of the on capacitance and the
varactor is wide and long (72 um by 2 um), so its gate-to-bulk and junction capacitance
take part of the swing. The share was then about 0.65, which was still not enough at
the fast corner; the shared-gate unit below replaced it.

Code 15 close to its target
---------------------------

With 254 fF coupling capacitors and a 56 um varactor, code 15 ran at 2.26 GHz at tt
against the 2.28 GHz target, leaving no room for the corners. Moving to 294 fF and 72 um
gives 2.13 GHz.

Head enable kicking the mirror gate
-----------------------------------

At enable the head's drain jumped to 1.01 V and kicked hbias by 28 mV, because a PMOS
steering switch turns on late as its gate falls and off early as it rises, so both
switches were briefly off. The CT-side gates are now pulled down hard and the dump-side
gates rise slowly, so the drain always has a path. The drain stays within 0.73 to
0.82 V and the kick is 3.4 mV at slow.

Sensor switch gate driven from an inverter
------------------------------------------

The sensor switch's gate swung from 0.74 to 1.54 V through its gate-to-channel
capacitance, because a small inverter cannot hold a 120 um gate at 2.8 GHz. It also added
262 uS of loss to the tank. The gate is now fed through rhigh and held by a 180 fF
capacitor, so it follows about half of the channel swing.

Sensor switch resistance at the slow corner
-------------------------------------------

With its channel biased at VDD/6 the switch exceeded 20 ohm over part of the swing at
slow. A wider switch (120 um) and a bias of VDD/11 fixed it.

Sensor path cut off after enable
--------------------------------

The tank common mode steps by about 0.5 V at enable, and the 10 pF coupling capacitor
carried the step onto the switch channel. With 100 kohm holds the channel took about a
microsecond to return, and the switch stayed off meanwhile. The holds are now 2 kohm from
a low-impedance divider, which restores the channel in about 25 ns at tt at the cost of
about 1% of the amplitude.

Divider stages that never left balance
--------------------------------------

The divider is exactly symmetric, so every stage sat at its balanced point after enable
and DIVOUT showed a false ratio of 1.67. The qn load of every latch is now 2% long, which
gives each stage a defined way out of balance.

Latch too weak to hold
----------------------

With 4 um pairs and 1 kohm loads the hold pair kept only 140 mV of a 300 mV swing, and
the first stage never divided. The pairs are now 8 um and the swing 0.4 to 0.5 V.

First-stage clock pair in triode at the fast corner
---------------------------------------------------

The first stage's clock bias sat 80 mV below VDD, above the data common mode, which left
the clock pair 40 to 80 mV of drain-source voltage. The stage stayed balanced at fast,
3.1 GHz and 0.35 V. The clock bias is now 0.74 VDD from an rhigh divider.

Wide clock pair loading the coupling capacitors
-----------------------------------------------

A 16 um clock pair cut the coupling gain to 0.6, and the first stage failed at fast for
2.0 and 2.6 GHz at 0.35 V. An 8 um pair with 150 fF coupling capacitors gives a gain of
0.8.

Second stage stalled at low supply and high temperature
-------------------------------------------------------

At ff, 85 C and 1.08 V, with a 3.1 GHz input of 0.35 V, the second stage stayed balanced.
Its clock comes straight from the first stage, and 0.235 V of clock left its clock pair in
triode. The first-stage load went to 6.2 um, for a 0.5 V swing.

Bank measured inside start-up at the slow corner
------------------------------------------------

With 42 ns per code the bank bench measured the slow corner while the tank was still
growing. At code 15 the first DIVOUT period of the window held only 6 tank cycles, and
the ratio read 7.58. With the halved head, start-up at slow takes about 42 ns to 90% (the
startup bench at slow). The bank now starts every code from its own operating point and
runs until the amplitude loop has settled, the extractor refuses a window whose period
or envelope still drifts, and the ratio is taken from the tank's phase at the ends of
the last four DIVOUT periods.

Tank left floating while disabled
---------------------------------

With EN low the head current goes to its dump, and nothing else sets the DC level of CT
and the tank: the off steering switch and the pair meet at a leakage balance of under a
nanoampere. At the slow corner the operating point sat at 0.07 V at code 7 and 0.27 V at
code 0, and at codes 0 and 14 and with no sensor it converged only by ngspice's transient
fallback (`signoff run`, bank, sense and startup at slow).

A first fix held CT at VSS while EN was low. The tank then rose by 0.6 V at enable, and
the 10 pF sense coupling capacitor and the bank's coupling capacitors carried that step
onto the sensor switch's channel and the varactor nets. The channel recovers through its
2 kohm holds with a time constant of about 25 ns, and until it does the half-open switch
loads the tank. Start-up at slow, code 15, 200 fF went from 42.9 ns to 48.3 ns against
the 50 ns row (startup at slow), and the envelope barely grew for the first 20 ns.

CT is now pre-biased while EN is low by a 10 kohm rhigh pull-up through a small PMOS
switch. It holds CT near the pair's threshold (0.45 V at slow, 0.29 V at fast), where the
pair draws 0.1 mA at most and the tank rings down: with EN held low at fast, code 0 and no
sensor, a 20 uA kick decays by a factor of 1e5 within 20 ns. The step at enable falls to
about 0.2 V, and the same slow case reaches 90% in 23.8 ns in a 50 ns run.

Operating point by transient fallback
-------------------------------------

With CT pre-biased, the operating point at the slow corner, code 15, still converges only
by ngspice's transient fallback, which `signoff run` notes. The cause is numerical: gmin
stepping meets singular matrices inside the rhigh strings of the bank (their r3_cmc
internal nodes), and with ideal 3.6 kohm resistors in their place gmin stepping converges.
To show that no node floats, the same operating point was solved again with a 10 Gohm
shunt on every node (`rshunt`), which converges by gmin stepping. Of the 1129 values
that each prints, the largest difference is 52 mV, on the diode-connected loads
of the disabled CML-to-CMOS buffer, and 10 mV on those of the disabled divider; both are
held by leakage alone while EN is low. DIVOUT is parked low in both solutions. The
fallback stays; the benches do not carry the shunt.

Bank window too short for DIVOUT
--------------------------------

With the bank runs stopped at 45 ns and saved from 27 ns, code 15 with 200 fF and TEST
mode at SCODE 15 held only four DIVOUT edges beside the tank, and the ratio could not be
read (bank at tt, first cut). The runs now keep their last 21 ns, which hold five edges
down to about 2.05 GHz.

Off share of a single varactor
------------------------------

In scratch AC runs of the unit at tt, no sizing of one varactor between two coupling
capacitors reached an off share of 0.40 with the range that the frequency targets need.
The off varactor's gate is held near VSS by its own gate-bulk capacitance (221 fF
against 48 fF gate to channel at 72 um by 2 um), so the whole half swing lands on the
source-drain side, and the switched range over the off capacitance is bounded by
s/(1-s), 0.67 at s = 0.40. Two varactors sharing a gate at the differential virtual
ground, each channel biased through its own rhigh, lift the bound to 2s/(1-2s); scratch
runs gave an off share of 0.31 to 0.35 at tt with code 0 at 2.81 GHz and code 15 at
2.15 GHz. That shared-gate unit was reviewed on its own (design review, U1 to U5) and
is the unit of the drawn core.

First amplitude-loop draft stalled
----------------------------------

A first draft of the amplitude loop, run by hand at tt, code 7, 100 fF, settled at
294 mV. Its fast down path kept pulling while the slowly discharging detector stayed
above its threshold, so the controlled part turned fully off, and the error amplifier
(25 uA into about 4 pF) slewed back at only 3 to 4 mV/ns. A faster detector discharge,
stronger output mirrors and a weaker pull gave 480 mV at 57 ns, still creeping. In that
run the tank's common-mode step at enable moved the detector bias by 38 mV and the set
point tap by only 24 mV through the couplers, so the loop chased a moving set point.
The loop as built (below) presets its integrator until the detector reaches half the set
point and gives the set point the same coupled charge as the detector bias.

Buried-layer rules of a drawn core
----------------------------------

A first drawn core (a draft, not committed) with separate 1 um ntap1 cells failed NBL.a
and NBL.b in the kit's DRC, and a Metal1 link that stopped 0.16 um short of its ptap
failed M1.b. One long ntap1 and an overlapping link cleared them.

Head-current settling read from one sample
------------------------------------------

The start-up bench's head-current figure read 3.25 ns at tt and 4.80 ns at slow in the
whole sign-off run, against about 0.3 ns before. The extractor took the last sample of the
CT current as its final value, and with the kick moved to 1.5 ns that sample landed on a
peak of the tank's second-harmonic ripple, 2.81 mA against a mean of 2.30 mA. The final
value is now the mean of the last 4 ns, which gives 0.27 ns at tt from the same waveforms.

Planted fault that stopped the tank
-----------------------------------

The first planted sensor-switch fault drew the switch 12 um wide. At the slow corner with
200 fF the tank then barely oscillated (1.8 mV), the extractor refused the run, and
`signoff run` counted an unreadable row as no catch. At 20 um every corner still met the
row (45.5 MHz at slow). The fault now draws 15 um, which reads 44.5 MHz at tt, 22.2 MHz at
slow and 48.7 MHz at fast (sense bench on a patched copy, each corner).

Varactor junctions in Magic's extraction
----------------------------------------

Magic gives the first finger of a MOS whose source and drain are one net the whole net's
Metal1 area and perimeter as its source junction. On a varactor channel of the drawn core
that was 325 um2 and 1.26 mm against about 98 um2 of real diffusion, and code 0 fell
from 2.792 to 2.547 GHz at tt, below the 2.60 GHz row. The benches now run on the
project's netlist of the layout (tultank/extracted.py), which gives such a finger its
drain values, merges equal fingers in parallel as the schematic draws them with ng, and
grounds couplings under 0.5 fF. signoff checks that this netlist matches the schematic
and holds at least half of Magic's capacitance.

Finger-by-finger extraction too slow to simulate
------------------------------------------------

Magic's netlist of the core holds 4,496 MOS fingers. A code-0 transient on it had not
finished after 22 minutes. With the fingers merged (113 devices) a code takes 1 to 2
minutes, and grounding about 700 couplings under 0.5 fF cut one code from 72.6 s to
49.5 s for a 0.04% change in frequency.

Inner-net probes lost in the extraction
---------------------------------------

signoff names the flattened nets of the extracted core INSTANCE_NET, so the benches'
probes of v(xdut.xcore.xb0_1.channelp) found no vector. Each unit's channels now carry a
net-name label in the layout, and tultank/extracted.py turns INSTANCE_NET back into
INSTANCE.NET for the schematic's instance names.

MIM top plate left open at a new size
-------------------------------------

Scaling the coupling capacitor from 14 to 13.3 um left every channel without its MIM in
LVS, because the kit's PCell insets its TopMetal1 by 0.35 um at that size against
0.07 um at 14 um, and the strap to the channel ended 0.07 um inside the capacitor's edge.
The strap now runs 1 um into the capacitor.

Amplitude loop, second draft
----------------------------

The second draft of the loop met these failures, each in a scratch run of the whole
circuit on the schematic, before it settled as committed.

- The OTA, enabled by its tail at release, pulled the control down for about 20 ns,
  because its sourcing side lags its sinking side by two mirrors. The amplitude rang
  476, 346 and 473 mV (slow, TEST at SCODE 0, 200 fF). The OTA now runs all the time
  and is parked on the preset until release.
- One switch served both the OTA's park and the integrator's preset, and the OTA's
  18 uA through it lifted the integrator by 0.16 V at slow. They have separate switches.
- A symmetrical OTA left -7 mV of error at slow and +18 mV at fast with the integrator
  stopped. A five-transistor OTA whose mirror runs at the converter's current density
  replaced it.
- A minimum-length controlled part moved its ratio to the control diode from 16 at slow
  to 34 at fast, so the fast preset gave 824 mV at start-up and 1.611 V on a varactor.
  Its fingers are now 0.5 um long, as in the fixed part.
- A weak-inversion converter made the fast preset about three times its design value,
  and the railed OTA output kicked the integrator at release to 905 mV. The converter
  now runs in moderate inversion at 1 um.
- At slow, code 15, the preset amplitude (194 to 227 mV) never reached the release
  tap, so the loop stayed at its preset. A timer of about 8 ns at tt and 15 ns at slow
  now releases the integrator if the detector has not. A 4 ns timer released it at fast
  before code 0 had grown, and the windup gave 840 mV and 1.616 V.
- A fast down path into the control diode could not slew the head's 2 pF of gate, so
  fast start-up peaked at 764 mV. The fast path is now a rectified shunt from CT to VSS.
- At slow, code 15 with 0 fF and 100 fF, the released integrator winds up while the
  tank grows on a preset of about 2.07 mA against the 3.2 mA needed, and the amplitude
  settles only after about 65 ns. The bank's runs were lengthened from 55 to 70 ns for
  it. A higher preset at slow would raise it at fast too, where 3.06 mA already peaks at
  723 mV and 1.564 V on a varactor.

Loop ringing at the slow corner
-------------------------------

On the extracted core the loop bench at slow gave 30.6% overshoot at code 15, over the
20% row, with 0.4 pF of integrator and 7.5 kohm for its zero. The 3% load step of that
bench moved the amplitude by only 2%, which the loop's own wander of about 1% then
swamped, so the step was raised to about 10% of the tank's loss and the events spaced
30 ns apart. The ringing stayed (32.4%, loop at slow). A larger zero resistor made it
worse (15 kohm did not settle within 1% in 30 ns, and 22 kohm rang between 270 and
630 mV), because it raised the proportional gain and the crossover. 3.7 kohm alone gave
23.4%, 0.8 pF alone 17.2%, and both together 1.4% (loop at slow, scratch copies), which
is the committed choice.

Sequencer
---------

- A plain 16-bit saturating DIVOUT counter had 0.00 ns of setup slack at slow after
  clock-tree synthesis and -0.18 ns after global routing at 417.5 MHz (first flow run,
  stopped). A 12 + 4 split with one registered carry still left 0.01 ns (second run,
  stopped). The counter is now four 4-bit groups, each stepped by a registered carry,
  and the acknowledge is delayed by four DIVOUT cycles so that every carry has landed.
  The routed block has 0.93 ns of setup slack at slow.
- A DIVOUT that stopped at code 7 was reported at step 1, because the dead code 15 made
  the span negative and every step then failed the window (testbench case
  divout_stops_at_code7). With code 0 or 15 dead, only the absolute limits now judge
  the steps, so FAIL_STEP names the first dead code.
- The stock synthesis gave 6,959 cells, 2,449 violations after the first pass of
  detailed routing and over 7 minutes of routing (run stopped). With ABC_AREA=1 and 45%
  utilisation the block has 5,032 to 5,338 cells and routes in about 4 minutes.
- The testbench's first planted 0.6 LSB step used the wrong sum for step 1 and planted
  0.497 LSB. A unit test of the planted steps caught it before any bench run.

Mixed-signal run
----------------

With trapezoidal integration the 850 ns d_cosim run stopped at 119.6 ns with 'timestep
too small' on the thermal node of a drawn rhigh (cosim at tt). XSPICE lowers trtol to 1
for its 'A' devices, and either method can then stall on the drawn core's rhigh strings.
Gear with xtrtol=7 stopped at 494.6 ns on a node of a drawn rhigh string (clean-clone CI
run), and the 850 ns gear run took about 20 minutes. With the settling wait and the short
gate made module parameters, the wrapper shortens them and the run lasts 260 ns. There
gear stopped at 72 ns with too small a step, and the trapezoidal rule at 8 ps ran through
in 215 s, so the cosim deck now uses it as the other benches do.

Model
-----

- The first model took its unit step from the unit's schematic (67.16 fF at tt), while
  the drawn core steps by 64.73 fF, because the extraction puts about 33 fF between each
  varactor's gate and channel nets. Code 15 then read 2.2257 GHz against the bank's
  2.243 GHz, 0.77% low. The core cell bench now drives the extracted core at codes 0 and
  15, and the model's on unit is fitted to that step.
- The first `.noise` operating point had the amplitude loop at its limit, because the
  detector sees no swing at DC, so the head carried 7.79 mA instead of 2.48 mA at tt.
  The noise deck now holds the integrator at its mean from the code-7 transient.
- ngspice lists each device's noise parts beside its total, and the first sum counted
  3,024 entries, varactors among them. The estimate now keeps device totals only and
  leaves out the varactors, 158 devices in all.
- Once the fixed part came from block benches, the 5 ns core bench saved from 1.5 ns held
  fewer than 8 cycles at its 2.2 GHz drive. It now saves from 1 ns.
- With no fit to a whole-circuit run the model reads every code 0.39 to 0.41% low (code 0,
  model bench at every corner). A probe in every block's tank pins at tt, code 0 put the
  difference in the core, which carries 1117 fF in operation against 1126 fF on its bench.
  The tank's common mode carries 9.6 mV at twice the frequency and 12.9 mV at the
  frequency itself, because the sense block loads TANKP alone, and driving the core bench
  with both reads 1118.3 fF. The model has no common-mode term yet, so the offset stands
  inside the 1% row.

Noise operating point at slow
-----------------------------

In the first clean-clone run with trapezoidal integration, the model's noise deck at
slow found no operating point by gmin or source stepping, and its transient fallback
under the trapezoidal rule stalled for over 13 minutes on the drawn rhigh strings (model
at slow, run stopped). The noise deck alone now runs gear, and the same operating point
then converges through the transient fallback in 18 s.

Leaving TEST
------------

- With the sensor switch's gate fed through 50 kohm the switch spent nanoseconds near
  200 ohm after TEST fell, and the amplitude fell to 211 mV (testexit at slow). The gate is
  now fed through about 1 kohm from a larger inverter, so the switch crosses 200 ohm within
  a nanosecond, and the channel is held at VDD/10 in both modes.
- A reference switch that opened within one tank cycle left each 600 fF half charged to
  the tank voltage of that instant, and one channel started at -0.47 V (slow). The switch's
  gate now falls through 5 kohm into 75 fF, so it opens over a few cycles.
- Leaving TEST with no sensor lightens the tank from the reference to the electrode, and
  the amplitude rose by 48% (474 to 701 mV at slow) before the loop pulled it down. Even
  with a 9 ns bias that drove the reference channels to -0.29 V. A follower on each channel
  now sources current whenever it dips towards VSS (-0.18 V at worst).
- A TEST fall at 50 ns came before slow, code 15 had settled in TEST mode, and the
  extractor refused the run. The fall is now at 65 ns.

EN low and power-up
-------------------

- Resetting the release latch alone on EN low left the restart at 1.219 times the settled
  amplitude at tt, because the preset itself overshoots at code 0 with no sensor (719 mV
  against 548 mV). The integrator now reaches its preset through 8 kohm, so a short EN low
  keeps most of the settled control (1.147 at tt).
- With the latch reset, the half comparator's output glitched to 0.83 V as EN returned
  after 5 ns (slow). A 1.5 ns arming delay after EN rises masks it.
- A PMOS-only bypass of the head's bias filter could not pass hbias near 0.45 V at slow,
  so the fast start uses a transmission gate.
- A first split of the set point's holds between VDD and VSS (0.675 and 0.325 pF on mid)
  left the set point 9% high after a supply ramp, because the detector couplers count
  too. The split that counts them (0.625 and 0.39 pF on mid, 0.893 pF and 85 fF on set)
  leaves 0.65%.

Drawn sense block
-----------------

- The 10 pF coupling capacitor was one 82 um cap_cmim, 6724 um2 of MIM, and the kit's DRC
  deck refused it under MIM.g, which allows at most 5625 um2 in one MIM. It is now two
  58 um halves in parallel on one Metal5 bottom plate, 10.1 pF together, and the planted
  coupling fault shrinks both halves to 20 um. Found in the first DRC run of the block.
- The first strap of the sensor switch stacked Metal2 to Metal4 on every finger strip and
  covered each half of the device with Metal5. It put 45 fF between SENSP and sense_side,
  through which the electrode reaches the tank while the switch is off in TEST mode. The
  drains now rise on Metal2 into a Metal3 to Metal5 plate over the device and the sources
  run on Metal1 into a bus under it, so drains and sources face each other on Metal1 only.
  The coupling is 19.6 fF, and the wiring adds 0.46 to 0.58 ohm at 2.5 GHz (sense_block
  bench, extracted layout with and without its wiring resistance).
- Adjacent Metal3 columns and Metal2 tracks coupled refb to switch_gate by 8 fF and refa
  to restore_bias by 9 fF. The columns and tracks are now ordered so that refa, VDD and
  refb run side by side and switch_gate lies beside VSS, which leaves under 0.5 fF between
  the reference channels and the switch gate (extraction).
- The extraction with wiring resistance keeps the switch's 39 MOS fingers apart, each on
  its own pieces of net, and a whole-circuit run at tt, code 7 took 63 s against 44 s with
  the capacitance-only extraction, whose fingers merge (tran bench, all three blocks
  extracted, one machine). The code 7 frequency differs by 0.02% (2.5161 against
  2.5166 GHz), so the whole-circuit benches simulate the capacitance-only extraction and
  the block's own row judges the sensor path with its wiring resistance.

- The two planted sense faults are redrawn side by side, and the second build stopped in
  the kit's PCell library with FileNotFoundError on /tmp/SVaricap_code_pre.py: the library
  writes and removes that one file while it loads, and the first build had removed it
  (`signoff run signoff/tultank.toml --only faults`). The drawing helpers now load the
  library with a temporary folder of their own.

Drawn divider
-------------

- The 2% long loads of stages 1 and 3 (6.324 um and 15.606 um) were not on the kit's 5 nm
  grid, and the kit's DRC deck reported every layer of those rppd PCells as off grid in the
  first DRC of the drawn divider. They are now 6.325 um and 15.605 um, 2.02% and 1.99%
  longer than their p loads.
- The first divider bench wrote its checks as ``(level_high > 0.9 * vdd)``. ngspice's
  control language read ``>`` as output redirection, wrote files named ``0.9`` and ``0)``
  into the run folder, and every frequency failed (fmax 0 at tt, schematic). The deck now
  uses ``gt`` and ``lt``.
- In the first drawn divider the Metal4 lanes between master and slave lay 0.6 um apart,
  and each slave's outputs ran to the next stage on Metal5 lines 0.6 um apart. The
  extraction coupled master1p to slave1n by 4.2 fF and slave1p to slave1n by 5.5 fF,
  against about 2.5 fF of each node to the substrate. The crossed lanes now lie 1.6 um from
  the straight ones and the feeds 2 um apart, which brings the couplings to 1.7 fF and
  2.4 fF.
- In each master's gate channel the p output's hold track lay next to both tracks that
  carry the slave's outputs and the n output's next to neither, so master1p carried
  8.97 fF of wiring and master1n 8.16 fF (extraction). The master now places its n
  output's track next to the input that crosses over from the p side, and the two outputs
  differ by 0.16 fF.

CI time on the three extractions
--------------------------------

- With the sense block and the divider drawn, the clean-clone CI of commit 394c1ab ended
  SIGNOFF PASS but took 30.9 minutes on 8 cores and 185.5 CPU-minutes, against aims of 30
  and 150. The extractions add capacitors (2993 in the three blocks), and the tran bench at
  tt took 42.5 CPU-s against 37.7 s with the core alone drawn. Commit 0b48939 merged the
  extraction's parallel capacitors between one pair of nets into one (661 remain; tran at
  tt 38.2 s against 42.5 s, the same figures), ran the kit's DRC of the routed sequencer
  in one process (528 CPU-s against 854 s, the same result) and raised the maximum step of
  most benches from 16 to 24 ps. Its clean-clone CI took 29.9 minutes and 159.6
  CPU-minutes: the truncation-error control under reltol=1e-4 held the steps near 15 ps,
  so the larger maximum step saved little. The bench parts now set trtol=20, under which
  the 24 ps maximum step binds; the loop keeps 16 ps and trtol=7, because its overshoot
  moves with the step (doc/step_study.rst, section "A 24 ps step on the three
  extractions"). No circuit or limit changed.
