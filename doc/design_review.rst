Design review
=============

The plan went through two reviews before design work, each working concrete cases
through the specification and the plan without simulation. The first found R1 to R8,
and the plan was fixed before any circuit was drawn. The second found S1 to S5; each
was then checked by the shortest simulation that could show it. The first cut was then
read as netlists and waveforms (F1 to F8), and the amplitude-loop plan that answers F3
was reviewed by hand (L1 to L5). The bank's shared-gate unit, which replaced the first
cut's single varactor, was reviewed from the specification and the plan alone with
one-cell benches of the kit's devices (U1 to U5). The table keeps the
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
