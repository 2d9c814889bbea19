Design review
=============

The plan went through two reviews before design work, each working concrete cases
through the specification and the plan without simulation. The first found R1 to R8,
and the plan was fixed before any circuit was drawn. The second found S1 to S5; each
was then checked by the shortest simulation that could show it. The first cut was then
read as netlists and waveforms (F1 to F8), and the amplitude-loop plan that answers F3
was reviewed by hand (L1 to L5). The bank's shared-gate unit, which replaced the first
cut's single varactor, was reviewed from the specification and the plan alone with
one-cell benches of the kit's devices (U1 to U5). A review of the loop, the drawn core and
the model after a full sign-off, with mode changes run that no bench made, found G1 to G7,
M1 to M4 and N1. The plan of the mode changes that answer them was then reviewed from the
specification alone, with one-device runs of the kit (T1 to T10). Drawing the sense block
and the divider gave D1 to D4, read from their extractions. The table keeps the
failing case, its severity, the fix and the run that covers it. Figures up to U5 are
from the schematic; later ones (the crossings, the loop's edges) are from the extracted
core. The runs are named by their bench and corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The amplitude formula was twice too high, so the planned head gave about 280 mV at
       the slow corner, code 15.
     - serious
     - Amplitude taken as (2/pi) I R. The real tank resistance came out higher than the
       plan's, so the head is now 55 units of 50 uA (2.75 mA at tt), not 5.5 mA.
     - bank.amp_min_mv at every corner; tran.power_mw at tt
   * - R2
     - Two 30 ohm switches and the electrode's 10 ohm made a 100 fF step act as 67 fF,
       so the shift fell below 45 MHz.
     - serious
     - SENSN is the TANKN net and a single switch sits on SENSP (see S3 for how).
     - sense.shift_mhz at every corner
   * - R3
     - One fixed count window cannot judge uniform capacitance steps, because the count
       step moves as f^3.
     - serious
     - The sequencer keeps all 16 counts and judges 1/N^2 steps against their mean
       with a 1024-clock gate and a 16-bit counter.
     - testmode bench: steps 0-1 and 14-15 planted 0.6 LSB off are flagged at their step
       and 0.4 LSB off are not (rows testmode_failures and testmode_steps)
   * - R4
     - Enabling the head at its source kicks its filtered gate, and the gate recovers
       only after more than 100 ns.
     - serious
     - The head and its mirror stay on, EN steers the current between CT and a dump,
       and an always-on switch in the mirror's reference leg matches the steering switch.
     - startup.head_t90_ns at every corner: 0.25 to 0.40 ns
   * - R5
     - The start-up time constant was taken as C/(gm/2 - G) instead of 2C/(gm/2 - G).
     - minor
     - Start-up judged from simulation only.
     - startup.t90_ns at every corner: 12.1 to 23.9 ns, slow the longest
   * - R6
     - An off varactor holds VDD and carries most of the swing, so at the fast corner it
       passes the kit's 1.6 V.
     - serious
     - Head levelled by the code's MSB. This does not hold at the fast corner (see S1).
     - bank.varactor_peak_v and startup.varactor_peak_v, project rows at 1.6 V
   * - R7
     - The off reference switch's channel, held at VSS, follows the tank below VSS and
       conducts on the peaks.
     - minor
     - The channel is held at VDD/2 when the reference is out and at VSS when it is in.
     - sense.ref_channel_min_v, a project row at -0.3 V
   * - R8
     - The code-0 budget summed above its own ceiling.
     - minor
     - Budget capped; code 0 is judged from simulation.
     - bank.f_code0_ghz at the slow corner
   * - S1
     - At the fast corner, code 8 drives an off varactor to about 1.7 V, and levelling by
       the MSB cannot prevent it. With the off varactor carrying about 0.63 of the swing,
       1.6 V at 1.32 V leaves room for only 0.44 V of amplitude, against the 0.40 V row.
     - serious
     - Confirmed: 1.69 V at fast, code 8 (bank), and 1.63 V in start-up. Closed by the
       shared-gate unit (off share about 0.31) and the amplitude loop (F3).
     - bank.varactor_peak_v and startup.varactor_peak_v at every corner
   * - S2
     - The self-test passes a bank that does not switch, a bank of reversed polarity and
       a dead tank, because it only compares steps with their mean and a CML divider runs
       free without input.
     - serious
     - Absolute lower and upper limits on every signed step, the lower one above zero. A
       DIVOUT that stops is flagged at its code after a time-out.
     - testmode bench: stuck bank, stuck select bit, reversed bank, free-running DIVOUT
       and stopped DIVOUT cases
   * - S3
     - No switch with its channel at the tank common mode holds 20 ohm over the swing at
       the slow corner.
     - serious
     - Confirmed at slow: an NMOS goes from 226 ohm to off and a complementary pair
       reaches about 505 ohm. The switch is now AC coupled from TANKP through 10 pF of
       cap_cmim and its channel is biased near VSS, giving 6 to 12 ohm over the swing.
     - sense.shift_mhz at every corner
   * - S4
     - The divider was checked only at code 7, well below its highest input frequency.
     - minor
     - The bank bench measures the tank-to-DIVOUT ratio at every code and at code 0 with
       no sensor.
     - bank.ratio_min and bank.ratio_max, project rows at 7.99 and 8.01
   * - S5
     - The 14-bit counter wraps for a tester clock below about 21 MHz.
     - serious
     - The counter has 16 bits for a slowest tester clock of 10 MHz (42,752 counts at
       417.5 MHz), saturates and flags overflow.
     - testmode bench at 10 MHz and 50 MHz, and at 5 MHz, where the overflow is flagged
   * - F1
     - The amplitude row was judged at 100 fF only. With 200 fF the electrode's series
       loss drops the amplitude to 301 mV at slow.
     - serious
     - The bank bench now runs codes 0, 7, 8 and 15 at 0 fF and 200 fF as well as every
       code at 100 fF. At tt the first cut gave 372 mV at code 0 with 200 fF (bank at
       tt, 55 ns runs). The amplitude loop (F3) holds every run near 0.45 VDD.
     - bank.amp_min_mv at every corner (row amplitude)
   * - F2
     - The safe-operating-area figure read gate to channel only, and missed the
       substrate and the high-supply crossings.
     - serious
     - tultank.freq takes the largest of gate to channel, gate to bulk and channel to
       bulk on every varactor net that the bench saves, over every run of the bank,
       including 0 fF. The crossings are run by `make crossings` and recorded in
       doc/crossings.rst (1.592 V at worst, ff, 1.32 V, 85 C, worst-case passives); one
       crossing found no operating point and stays pending.
     - bank.varactor_peak_v and startup.varactor_peak_v (project rows); the crossing record
   * - F3
     - No open-loop head meets the amplitude floor and the varactor ceiling together.
     - serious
     - Amplitude loop set at 0.45 VDD (set point from a string of like rhigh units) and
       the shared-gate unit with an off share of about 0.31, so the window at 1.32 V is
       0.40 to about 0.85 V against the loop's 0.59 V.
     - bank.amp_min_mv, bank.varactor_peak_v, startup.varactor_peak_v, loop.overshoot_pct
   * - F4
     - `make test` ran pytest on the system Python, which has no pytest.
     - serious
     - `make test` builds build/venv from requirements.txt and puts it first on PATH for
       the benches' post-processing; .ci/run only checks the tools and calls it.
     - .ci/run on a clean clone with an empty HOME
   * - F5
     - The sign-off run had outgrown its time, set by the bank at 2 ps.
     - serious
     - A step study at tt, code 7 chose trapezoidal integration at 8 ps (0.10% low, four
       times faster than gear at 2 ps). The bank runs 26 transients of 55 ns, since the
       loop settles by about 40 ns at slow, code 15. The README gives the CI time.
     - the step study in doc/step_study.rst, and the CI log's time
   * - F6
     - The extractor accepted a window whose envelope was still growing.
     - minor
     - Frequency and amplitude compare the two halves of their window and refuse a
       period drift above 0.1% or an envelope drift above 3%.
     - extractor tests with growing and decaying envelopes and rising and falling chirps
   * - F7
     - TEST mode was not measured where the sequencer counts.
     - minor
     - The bank bench runs TEST mode at SCODE 0 and 15 into its amplitude, varactor and
       ratio figures. At tt the first cut gives 383 mV at SCODE 0.
     - bank.amp_min_mv, bank.ratio_min and bank.ratio_max
   * - F8
     - numpy 1.26 allowed though np.trapezoid needs 2.0; DC across the electrode; the
       start-up kick landed before the head current reached CT; DIVOUT above 400 MHz.
     - minor
     - requirements.txt asks for numpy 2.0 or later. The kick lands at 1.5 ns, after the
       head current reaches CT (0.4 ns after EN at slow). The bank prints DIVOUT's
       highest frequency (divout_max_mhz, code 0 with no sensor), and the flow
       constrains DIVOUT 10% above the crossings' 379.5 MHz. The sense bench measures the
       DC across the electrode (-241 to -409 mV), which the datasheet states.
     - startup.t90_ns; bank.divout_max_mhz; flow.setup_slack_ns; sense.electrode_dc_mv
   * - L1
     - A fixed preset with a free integrator overshoots at fast or starts slowly at slow.
     - serious
     - Integrator preset while EN is low and released when the detector reaches half the
       set point, or by a timer of about 8 ns (15 ns at slow) where a heavy code at slow
       never reaches it on the preset. A rectified shunt from CT is the fast down path.
     - startup.t90_ns, startup.varactor_peak_v, loop.overshoot_pct
   * - L2
     - The head's controlled part runs out of headroom at slow in TEST mode.
     - serious
     - Controlled part of 32 fingers at 0.5 um, fed from a control diode that the loop's
       converter sinks, so the large gate sits on a low-impedance node.
     - bank.amp_min_mv at slow with TEST mode
   * - L3
     - A replica follower on CT has no headroom.
     - serious
     - Detector AC coupled onto a bias at VDD/2, replica at the same bias, current
       density and body bias, and couplers from CT give the set point the tank's
       common-mode charge so both move together.
     - bank.amp_min_mv and bank.varactor_peak_v at every corner and crossing
   * - L4
     - Leaving TEST or jumping codes at fast passes 1.6 V while the loop settles.
     - serious
     - The fast down path acts at every edge. TEST falling at slow, code 0 peaks near
       0.74 V, which holds every varactor pair under 1.6 V, and TEST rising dips the
       amplitude below 400 mV for some nanoseconds, which the sequencer's wait covers.
     - loop.varactor_peak_v and loop.amp_min_edges_mv at every corner
   * - L5
     - The bank bench with a loop would take about an hour a corner.
     - serious
     - Each run restarts from its own operating point at an 8 ps trapezoidal step; the
       extra runs cover codes 0, 7, 8 and 15 and SCODE 0 and 15 only (26 runs of 55 ns).
     - the CI log's time
   * - U1
     - The shared-gate unit at 294 fF coupling switched 1.14 pF (LSB 75 fF), so code 7
       sat at 2.438 GHz at tt, 38 MHz above the 2.40 GHz floor before any layout
       parasitic, and the sensor shift at slow fell to 47 MHz.
     - serious
     - Unit scaled to 0.9 (265 fF coupling, 114 fingers), which puts code 7 at 2.530 GHz
       at tt (quick bank run of codes 0, 7 and 15). The sequencer's absolute step
       limits follow the cell step, 65 to 84 fF across corners at 294 fF coupling and about 0.9 of that as committed.
     - tran.f_ghz (row function_typical) and sense.shift_mhz on the extracted core
   * - U2
     - The channel bias (40 kohm into up to 2.5 pF) settles in microseconds after a code
       or TEST edge: 0.1% of a cell's step in 1.66 us at tt and 2.30 us at slow
       (one-cell bench). A short wait before the count adds 7.3 us/T_gate LSB to the 0
       to 1 step at a TEST edge from CODE 15.
     - serious
     - The sequencer waits at least 2.5 us at its fastest tester clock, given in tester
       clocks in its port table. The bank bench starts every code from its own operating
       point and cannot see this; no transient of several microseconds is in the CI run.
     - testmode bench, whose DIVOUT follows each code change with a 0.333 us time
       constant and checks every wait; the wait is 128 clocks, 2.56 us at 50 MHz
   * - U3
     - At slow with reltol 1e-3 a turning-off cell stalled at g 0.51 V for over 5 us in
       ngspice, a false stuck bit.
     - minor
     - Every deck runs with reltol=1e-4 (the configuration's spice options), under which
       the cell turns off in 0.94 us.
     - the configuration's options; the one-cell bench at both tolerances
   * - U4
     - The head's controlled part sized at TEST mode, SCODE 0 can fall 14 to 27% short at
       SCODE 15, where code 15 needs 1.27 times the current of code 0 (hand estimate).
     - minor
     - Controlled part sized for the larger of the two.
     - bank.amp_min_mv at slow, which includes TEST mode at SCODE 0 and 15
   * - U5
     - When every bit crosses threshold together after a TEST edge, each cell's channel
       resistance adds loss for some tens of ns (2 to 10 kohm a cell, hand estimate; the
       kit's quasi-static model cannot show it).
     - minor
     - The sequencer's wait includes 100 ns for the crossing and the loop's recovery.
       The loop has no hold input, so it is not held during the wait.
     - not covered by a run; hand estimate only
   * - G1
     - TEST held high from the operating point, CODE = SCODE = 0, TEST falling at 80 ns:
       the amplitude fell to 221 mV at slow and 234 mV at tt with 200 fF, below 400 mV for
       14 to 23 ns, because the sensor switch's channel relaxed from VDD/2 through 2 kohm
       into the 10 pF coupler while the switch passed slowly through a few hundred ohms.
     - serious
     - One divider holds the channel at VDD/10 in both modes, and the switch's gate is fed
       through about 1 kohm from a larger inverter, so it turns on in about 0.6 ns with its
       channel in place. In TEST mode the off switch's channel dips to about -0.15 V on the
       negative peaks at fast and stays off.
     - testexit bench at every corner (rows testexit_amplitude, testexit_divout_short and
       testexit_divout_long, varactor_soa_testexit) and tests/test_testexit.py
   * - G2
     - In the same run the off reference switch's channel reached -0.46 V at tt with
       200 fF and -0.50 V at fast with 0 fF, below -0.1 V for 40 to 80 ns, because its VDD/2
       bias returned through 200 kohm and 20 kohm into 2 x 600 fF.
     - serious
     - The reference switch opens over a few tank cycles (its gate falls through 5 kohm into
       75 fF), the VDD/2 bias is a 5 kohm divider with 10 kohm holds (9 ns), and a follower
       on each channel sources current whenever it dips towards VSS. The lowest channel
       after the fall is now -0.18 V at worst.
     - testexit bench at every corner (row reference_channel, which reads
       testexit.ref_channel_min_v)
   * - G3
     - The loop bench read its envelope 0 to 5 ns after its last edge (639 to 663 mV at
       tt, still rising at slow), and its 20 ns code jump never switched the bank. A
       core-only run showed a one-LSB change swinging most of the way to code 15 before
       settling in 554 ns at slow; no bench measured it.
     - serious
     - Every edge of the loop bench is followed by 100 ns or more and a settled check on
       amplitude and frequency. The code-change bench runs 7 to 8, 0 to 15 and 15 to 0 for
       1.5 us at slow and fast (make codestep, outside CI). To 0.1 LSB, 7 to 8 settles in
       577 ns at slow and 345 ns at fast, 0 to 15 in 789 and 357 ns, 15 to 0 in 712 and
       403 ns, all inside the sequencer's 2.56 us wait. A one-LSB change passes 6.8 LSB
       beyond its target on the way, because the drivers turn bit 3's units on before bits
       0 to 2 are off. The drivers are drawn in the core and are not changed; the datasheet
       states the excursion.
     - loop bench at every corner (f_c0_end_ghz, amp_c15_end_mv and the extractor's
       settled checks); codestep records (settle_ns, beyond_lsb) in the datasheet
   * - G4
     - EN low for 5 ns while running left the release latch set, and the tank restarted
       wound up: 747 mV against 604 mV settled at fast, code 0 (1.538 V on a varactor),
       704 mV at slow.
     - serious
     - EN low clears the release latch at once (both inputs gated by EN, the timer's hold
       emptied through an NMOS), a 1.5 ns arming delay keeps the enable step from tripping
       the comparator, and the integrator reaches its preset through 8 kohm, so a short EN
       low keeps most of the settled control. The restart now peaks at 1.092 to 1.147 times
       the settled amplitude.
     - enable bench at every corner (rows enable_restart, at most 1.2, and
       varactor_soa_enable, 1.6 V) and once at ff, 1.32 V, 85 C with worst-case passives
       (1.092 and 1.592 V)
   * - G5
     - With the supply ramped from 0 in 5 ns and EN 5 ns later, the head's gate (hbias,
       1.9 pF through 40 kohm) stayed high for about 76 ns and the tank had not started
       after 100 ns. The set point's holds also took the strings' 100 ns to follow a supply
       step.
     - serious for users
     - A fast start in the bias compares one head finger with 0.8 IREF and shorts the
       filter while the finger carries less, and the set point's holds are split between
       VDD and VSS in their taps' ratios. EN must rise at least 30 ns after the supply is
       up (datasheet), and start-up from that EN takes 34.0 ns at slow and 12.5 ns at fast.
     - powerup bench at slow and fast (rows powerup_start, 50 ns, and
       varactor_soa_powerup)
   * - G6
     - The EN edge put 1.2 to 4.7 mV across the tank before the kick; the startup bench had
       no 0 fF run (fast, code 0, 0 fF reaches 1.560 V); the model printed a 4 ps step for
       an 8 ps deck; pushing and supply-step settling were not stated.
     - minor
     - t90 is timed from the tank's first 1 mV after EN; the startup bench runs code 0 at
       0 fF; peaks are read with a three-point parabolic fit at each local maximum, which
       removes the sampling error of a 16 ps step; the model prints the step and length
       read from its own deck; make pushing and make supplystep measure 23.9 MHz/V and a
       settling within 4.1 ns of a 50 mV step at tt (datasheet).
     - startup bench at every corner (t90_ns, varactor_peak_v); tests of the model's
       printout; pushing and supplystep records
   * - G7
     - The loop's amplitude under mismatch was not run; 16 samples of the tran bench at
       slow, code 15, 200 fF gave 445 to 503 mV (sigma 17 mV), about 20 mV above the row
       at three sigma.
     - serious
     - A short bench runs slow, code 15, 200 fF under 10 fixed-seed samples; 445.0 to
       486.6 mV (sigma 15.6 mV), so the followers and OTA were not resized.
     - amplitude_mismatch bench (row amplitude_mismatch, at least 400 mV over 10 samples,
       slow)
   * - M1
     - The model's fixed capacitance was fitted to the code-0 whole-circuit run at each
       corner, so code 0 agreed by construction (0.054, 0.050 and 0.042% claimed).
     - serious
     - The fixed part is summed from block benches (the core and the pair at the loop's
       amplitude and common mode, the top level's other loads at the tank and CT, the sense
       block) at each code's operating frequency, and the common mode is solved inside the
       model. Every code is now predicted; the worst error is 0.41% at code 0 (reading low),
       from the tank's common-mode ripple that the core bench holds still.
     - model.err_pct at every corner (row model_agreement); tests of the block sum and of
       the operating-frequency interpolation
   * - M2
     - make tran CODE=16 wrapped to code 0, CSENS=-5f was clamped to 0 fF and passed, and
       a fractional code drove a code pin to 1.5 VDD.
     - serious
     - tultank/inputs.py checks CODE, SCODE (integers 0 to 15), TEST (0 or 1), CSENS (0 to
       200 fF) and CORNER while make reads the Makefile, for every design run, and stops with
       a message and a non-zero exit before anything is built.
     - tests/test_inputs.py (make tran with CODE=16, CODE=7.5, CSENS=-5f and CSENS=abc, and
       the checks alone)
   * - M3
     - The 850 ns mixed-signal run and the flow started after the bank and the mismatch
       samples, so a clean-clone run took 59 minutes on 8 cores and about 200 CPU-minutes.
     - minor
     - The sequencer's settling wait and short gate are module parameters, which the cosim
       wrapper sets to 32 and 64 clocks (260 ns, trapezoidal, 215 s); the mismatch samples
       run 32 ns at 16 ps; the whole-circuit decks use KLU (15% less time, the same
       waveforms); the bank and drift runs stop at 45 ns; the transition benches run at
       16 ps.
     - the CI time recorded in the README
   * - M4
     - At ss, 1.32 V, -20 C with IREF 10% high the extracted core found no operating point
       at codes 0 and 7.
     - minor
     - The crossing bench takes a nodeset from the schematic's operating point at that
       crossing (a hint, not a forced state).
     - the crossing record (doc/crossings.rst)
   * - N1
     - The README gave results before set-up, cited three commits and no run times;
       netlist comments retold history; failures.rst had stale lines; the sequencer note
       did not say when FAIL may be read.
     - minor
     - README reordered with run times and valid ranges; history moved out of the netlists;
       stale failure notes brought up to the circuit; the sequencer note states that FAIL
       is read once DONE is high, that a reset with TEST high starts a sweep, and how an
       overflow shows.
     - reading of the documents only
   * - T1
     - The plan did not test a long EN low. If hbias rose towards VDD while EN is low, a
       restart after 230 ns or more would take the slow power-up path (hand estimate).
     - serious (as raised)
     - hbias does not move while EN is low, because the mirror stays on and EN only steers
       the head. At fast, code 0, 0 fF a restart after 20 ns and 300 ns of EN low reached 90%
       in 4.3 and 3.9 ns (copies of the enable deck). After 300 ns the restart is the first
       start-up again, which at fast, code 0, 0 fF peaks at 1.224 times the settled
       amplitude (733.9 against 599.5 mV) with every varactor pair at 1.558 V or less. The
       1.2 row judges the 5 ns case (1.113 at fast), where a wound-up integrator would show;
       20 ns gives 1.1996. The first start-up's overshoot is bounded by the varactor row.
     - enable bench (5 ns) at every corner; startup bench (the EN-low operating point, the
       longest EN low) at every corner; the 20 and 300 ns copies, recorded here
   * - T2
     - The plan's transitions ran at one crossing only (ff, 1.32 V, 85 C, worst-case
       passives); rhigh spans 21.5 to 45.4 kohm and cap_cmim 10% over the corners
       (one-device runs).
     - serious
     - The slow corner is already ss, -20 C, 1.08 V with worst-case passives and 45 uA, the
       cold end of rhigh. The crossing bench runs at all nine crossings (doc/crossings.rst),
       and enable and testexit also ran at the hot crossings (the record names each run).
     - crossing record; enable at ff_passives_worst; testexit at ff_hot_low_supply and
       ff_passives_worst
   * - T3
     - The sensor value of the enable, TEST and power-up cases was not stated; the overshoot
       margin is tightest with no sensor, and start-up slowest with 200 fF.
     - serious
     - The startup bench runs code 0 at 0, 100 and 200 fF and code 15 at 100 and 200 fF; the
       enable bench runs code 0 at 0 fF (the largest overshoot); testexit runs 0 and 200 fF
       at codes 0 and 15; power-up runs code 15 at 200 fF (the slowest start). Start-up at
       fast over 16 mismatch samples held the varactors within 1.538 to 1.550 V, so the
       ceiling has no sampled row.
     - the benches named
   * - T4
     - The plan gave no CPU sum; with 150 ns runs the bank, step78 and the transition
       benches alone came to 166 CPU-minutes (hand estimate).
     - serious
     - Run lengths are the shortest that the extractor's settled checks pass (45 ns for the
       bank, 32 ns for step78, 26 ns for the model's runs), the transition benches and the
       bank run at 16 ps with the step correction below, and the whole-circuit decks use KLU.
       The README records the clean-clone run's wall and CPU time.
     - the CI log's time, recorded in the README
   * - T5
     - An off reference switch with one terminal at -0.3 V conducts 321 uA at ff, 85 C
       (about 1.9 kohm at the peak) against 0.73 uA at ss, -20 C, so the -0.3 V row is loose
       when hot (one-device runs).
     - minor
     - The row stays at -0.3 V against junction turn-on. The conduction's effect on the tank
       is judged by the same runs' amplitude and DIVOUT rows, and the channel now stays at
       -0.18 V or above (-0.14 V at fast).
     - testexit bench (reference_channel, testexit_amplitude, testexit_divout rows)
   * - T6
     - With a 0.3 us bank time constant the 15-LSB change would still be 0.1 LSB off at
       1.5 us, and 2.3 us at 0.46 us (hand estimate).
     - minor
     - Measured: 0 to 15 settles to 0.1 LSB in 789 ns and 15 to 0 in 712 ns at slow (the
       cold, worst-passive corner), and each run holds within 0.1 LSB for its last 0.7 us.
     - codestep records at slow and fast
   * - T7
     - The 8 ps step reads the frequency 0.12% low (0.030% at 4 ps, 0.48% at 16 ps against
       0.25 ps, a lossless LC), so the code-15 row passed 2.9 MHz too easily.
     - minor
     - The extractor corrects every tank frequency for the trapezoidal rule's phase error
       (2 atan(w h/2) a step). Corrected runs at 8 and 16 ps agree within 0.004% at codes 0,
       7, 8 and 15 (tt), and the step DNL within 0.0002 LSB.
     - tests of the correction in tests/test_freq.py; the time-step study
   * - T8
     - The usual self-test exit (a sweep ends at SCODE 15 while CODE is elsewhere) changes
       the bank with TEST, and no run covered it.
     - minor
     - One 800 ns run at slow, 200 fF, SCODE 15 to CODE 0 (a copy of the testexit deck):
       466 mV at least from 50 ns after the fall, 515 mV at most, varactors within 1.175 V,
       reference channel -0.150 V at lowest, DIVOUT periods 7.97 to 8.06 tank periods. The
       bank's settling is the code change's (make codestep).
     - the recorded copy; codestep records
   * - T9
     - A low-impedance restore on the sensor node loads the tank four times as hard as on
       the tank, so a 250 ohm restore would cost 31% of the loss (hand estimate).
     - minor
     - The channel is held at VDD/10 in both modes by the existing 2 kohm holds, with no
       restore pulse. The bank at slow, code 15, 200 fF reads 468.1 mV against 467.6 mV
       before.
     - bank bench at slow (row amplitude)
   * - T10
     - Power-up was run with a 5 ns ramp only, the wait was measured from an unstated point,
       and EN tied to VDD was not covered.
     - minor
     - The wait is measured from the supply reaching 99.5% of its value and stated as 30 ns
       in the datasheet; EN tied to VDD is not a supported power-up, and the datasheet says
       so. DIVOUT's frequency is valid once the bank has settled, as after a code change.
     - powerup bench at slow and fast
   * - D1
     - The 10 pF coupling capacitor as one 82 um cap_cmim exceeds the kit's largest MIM
       (MIM.g, 5625 um2), so the sense block could not be drawn as planned.
     - serious
     - Two 58 um halves in parallel, 10.1 pF together. The planted coupling fault now
       shrinks both halves.
     - DRC of signoff/sense.toml; fault small_sense_coupling on row sensor_shift
   * - D2
     - The drawn sensor switch's finger strips couple SENSP to sense_side, so the electrode
       moves the TEST-mode frequency by 4.8 MHz from 0 to 200 fF at tt, SCODE 7, against
       2.4 MHz on the schematic (tran bench with TEST high, sense block extracted).
     - minor
     - Straps rebuilt so drains and sources face each other on Metal1 only (19.6 fF, from
       45 fF). The rest is an offset of the TEST-mode frequency that the sequencer's step
       judgement does not see; the datasheet states it.
     - sense_block.test_electrode_ff (5.8 fF at every corner, printed); testmode bench on
       the model's TEST-mode table from the extractions
   * - D3
     - The divider's frequency margin had never been measured, and its first drawing
       coupled master1p to slave1n by 4.2 fF and loaded master1p 0.8 fF more than
       master1n.
     - minor
     - Lanes and feeds moved apart and the master's tracks reordered (1.7 fF, and 0.16 fF
       between the outputs). The drawn divider divides up to 2.17 times the highest tank
       frequency at slow, at the tank's smallest amplitude, and 10 mismatch samples at slow
       keep 2.10.
     - row divider_margin of signoff/divider.toml at every corner; the recorded mismatch run
   * - D4
     - The sensor path's wiring resistance is not in a capacitance-only extraction, and
       the whole-circuit benches cannot afford the extraction with resistance (63 s
       against 44 s for one tran run at tt).
     - minor
     - The block's own row judges the path on the extraction with resistance (7.73 ohm at
       tt, 10.25 at slow, 0.46 to 0.58 ohm of it wiring), and the whole-circuit benches
       simulate the capacitance-only extraction, which reads the code 7 frequency 0.02%
       higher.
     - row sensor_path_resistance of signoff/sense.toml at every corner
