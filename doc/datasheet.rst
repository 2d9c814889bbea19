tultank datasheet
=================

tultank is a 2.5 GHz LC capacitance-to-frequency front end for a microfluidic dielectric
sensor, delivered as hard IP on IHP SG13G2. The electrode's capacitance joins the tank of
an NMOS cross-coupled oscillator, so the tank frequency reads the dielectric between the
electrode's plates. A monotonic 16-code switched-varactor coarse bank with uniform
capacitance steps centres any electrode baseline inside the counting range. A CML
divide-by-8 and a CML-to-CMOS buffer deliver DIVOUT at f/8 for a counter. An amplitude
loop holds the tank's swing between the amplitude floor and the varactors' safe
operating area. A higher inductor Q is not supported, because the head's fixed part then
drives the tank past the set point, so the amplitude rises above 0.46 VDD and the
varactors can pass 1.6 V in start-up. In self-test, TEST swaps the electrode for an
on-chip 300 fF reference, the bank takes SCODE, and the test-mode sequencer (tultank_seq,
on sg13g2_stdcell) sweeps SCODE from 0 to 15 and flags any step whose capacitance is
outside a window.

The inductor (2 nH end to end, centre-tapped, Q of 10 at 2.5 GHz) and the electrode are
off the macro. Three blocks are drawn and extracted: the core (pair, bank, drivers and
bias strings), the sense block, and the divider with its buffer. The head, the amplitude
loop and the bias are simulated from their schematics.

.. image:: core_layout.png
   :width: 420

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V, rated 1.08 to 1.32 V
   * - TANKP, TANKN
     - analog
     - tank nodes, to the inductor's ends
   * - CT
     - analog
     - inductor centre tap, fed by the head
   * - SENSP
     - analog
     - electrode terminal, coupled into TANKP through the sensor switch
   * - SENSN
     - analog
     - electrode terminal, a second pin on the TANKN net
   * - IREF
     - input
     - 50 uA reference current sunk into the macro, 10% tolerance
   * - EN
     - input
     - steers the head current into CT and enables the divider and buffer. While EN is
       low, CT is pre-biased near the pair's threshold and DIVOUT is parked low
   * - TEST
     - input
     - self-test: reference in, electrode out, the bank takes SCODE
   * - CODE[3:0]
     - input
     - coarse code in normal operation; code 0 is the highest frequency
   * - SCODE[3:0]
     - input
     - coarse code from the sequencer in self-test
   * - DIVOUT
     - output
     - CMOS clock at f/8, rated for one sg13g2 cell input and 20 fF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Reference current
     - 45 to 55 uA, from a source of 1 Mohm or more
   * - Inductor
     - 2 nH end to end, centre-tapped, Q 10 at 2.5 GHz
   * - Electrode
     - 200 fF baseline plus 0 to 200 fF of sensor, 10 ohm in series
   * - Logic inputs
     - CMOS levels, 100 ps edges through 200 ohm in the benches
   * - Power-up
     - EN low until 30 ns after VDD is within its rated range

Electrical characteristics
--------------------------

Every figure below comes from the `signoff run signoff/tultank.toml` of a clean-clone
`.ci/run` of commit a5b7721, with the core, the sense block and the divider simulated from
their extracted layouts (capacitance extractions) and the head, amplitude loop and bias
from their schematics. Every tank frequency is corrected for the trapezoidal
time step (doc/step_study.rst). Minimum and maximum are
over the three corners: tt (1.2 V, 27 C, 50 uA), slow (ss, 1.08 V, -20 C, 45 uA,
worst-case R and C) and fast (ff, 1.32 V, 85 C, 55 uA, best-case R and C). Typical is tt.
The sensor is 100 fF unless a row says otherwise. `signoff sim signoff/tultank.toml BENCH
--corner CORNER` reruns one bench.

.. list-table::
   :header-rows: 1
   :widths: 40 9 9 9 12 21

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Run (figure)
   * - Tank frequency, code 0 (GHz)
     - 2.815
     - 2.868
     - 2.925
     - at least 2.60
     - bank.f_code0_ghz
   * - Tank frequency, code 15 (GHz)
     - 2.161
     - 2.238
     - 2.324
     - at most 2.40
     - bank.f_code15_ghz
   * - Tank frequency, code 7, whole circuit (GHz)
     - 2.446
     - 2.517
     - 2.593
     - 2.40 to 2.60 at tt
     - tran.f_ghz
   * - Highest tank frequency, code 0, no sensor (GHz)
     - 2.899
     - 2.958
     - 3.019
     -
     - bank.f_open_ghz
   * - Worst step DNL, codes 0 to 15 (LSB)
     - 0.0041
     - 0.0041
     - 0.0062
     - at most 0.5
     - bank.dnl_worst_lsb
   * - Shift from 100 to 200 fF at code 7 (MHz)
     - 50.0
     - 54.3
     - 58.9
     - at least 45
     - sense.shift_mhz
   * - Differential peak amplitude, every code, 0 to 200 fF and TEST mode, lowest (mV)
     - 466
     - 527
     - 587
     - at least 400
     - bank.amp_min_mv
   * - Differential peak amplitude, highest (mV)
     - 487
     - 547
     - 610
     -
     - bank.amp_max_mv
   * - Largest varactor terminal-pair voltage, bank (V)
     - 1.254
     - 1.374
     - 1.506
     - at most 1.6
     - bank.varactor_peak_v
   * - Largest varactor terminal-pair voltage, start-up (V)
     - 1.263
     - 1.418
     - 1.557
     - at most 1.6
     - startup.varactor_peak_v
   * - Enable to 90% amplitude (ns)
     - 10.7
     - 14.6
     - 23.4
     - at most 50
     - startup.t90_ns
   * - Amplitude loop overshoot after a load step (%)
     - 2.50
     - 3.17
     - 4.92
     - at most 20
     - loop.overshoot_pct
   * - Lowest amplitude after TEST rises and the load steps (mV)
     - 198
     - 250
     - 366
     -
     - loop.amp_min_edges_mv
   * - Highest amplitude after TEST rises and the load steps (mV)
     - 576
     - 576
     - 610
     -
     - loop.amp_max_edges_mv
   * - Largest varactor terminal-pair voltage, loop bench (V)
     - 1.250
     - 1.400
     - 1.541
     - at most 1.6
     - loop.varactor_peak_v
   * - Lowest amplitude from 50 ns after TEST falls (mV)
     - 468
     - 523
     - 581
     - at least 400
     - testexit.amp_min_mv
   * - Shortest DIVOUT period through the TEST fall (tank periods)
     - 7.68
     - 7.76
     - 7.82
     - at least 7.5
     - testexit.divout_period_min
   * - Longest DIVOUT period through the TEST fall (tank periods)
     - 8.15
     - 8.21
     - 8.25
     - at most 8.5
     - testexit.divout_period_max
   * - Lowest reference switch channel after TEST falls (V)
     - -0.219
     - -0.180
     - -0.158
     - at least -0.3
     - testexit.ref_channel_min_v
   * - Largest varactor terminal-pair voltage, TEST exit (V)
     - 1.266
     - 1.386
     - 1.536
     - at most 1.6
     - testexit.varactor_peak_v
   * - Peak after 5 ns of EN low, over the settled amplitude
     - 1.100
     - 1.146
     - 1.146
     - at most 1.2
     - enable.peak_ratio
   * - Largest varactor terminal-pair voltage, EN low and restart (V)
     - 1.263
     - 1.418
     - 1.557
     - at most 1.6
     - enable.varactor_peak_v
   * - Tank over DIVOUT frequency, lowest
     - 7.99948
     - 7.99948
     - 7.99971
     - at least 7.99
     - bank.ratio_min
   * - Tank over DIVOUT frequency, highest
     - 8.00020
     - 8.00020
     - 8.00081
     - at most 8.01
     - bank.ratio_max
   * - DIVOUT, code 0, no sensor (MHz)
     - 362.3
     - 369.7
     - 377.3
     -
     - bank.divout_max_mhz
   * - Supply current, code 7 (mA)
     - 4.06
     - 4.63
     - 5.42
     -
     - tran.current_ma
   * - Supply power, code 7 (mW)
     - 4.38
     - 5.56
     - 7.16
     - at most 12 at tt
     - tran.power_mw
   * - Frequency drift from -20 to 85 C, code 7 (%)
     - 0.053
     - 0.063
     - 0.099
     - at most 2 (stretch)
     - drift.drift_pct
   * - DC across the electrode, SENSP against SENSN, code 7 (mV)
     - -408
     - -314
     - -243
     -
     - sense.electrode_dc_mv
   * - TEST mode, SCODE 0 (GHz)
     - 2.806
     - 2.879
     - 2.962
     -
     - bank.f_t0_ghz
   * - TEST mode, SCODE 15 (GHz)
     - 2.155
     - 2.242
     - 2.341
     -
     - bank.f_t15_ghz
   * - Model error against the transistors, codes 0 to 15 (%)
     - 0.186
     - 0.206
     - 0.219
     - at most 1
     - model.err_pct
   * - Step 7 to 8 under mismatch, 20 samples at tt (LSB)
     - -0.0032
     -
     - 0.0072
     - -0.5 to 0.5
     - step78.dnl_lsb
   * - Amplitude at slow, code 15, 200 fF, 10 mismatch samples (mV)
     - 445.6
     -
     - 487.0
     - at least 400
     - amplitude_mismatch.amp_mv
   * - Power-up, 90% amplitude from EN 30 ns after the supply (ns)
     - 12.7
     -
     - 36.7
     - at most 50
     - powerup.t90_ns

DIVOUT is highest at the crossing of ff, 1.32 V and -20 C with no sensor, at 378.0 MHz on
the three extractions (doc/crossings.rst). The sequencer's flow constrains DIVOUT at
417.5 MHz, set 10% above an earlier reading of that crossing (379.5 MHz, core alone drawn);
it stays 10.4% above the 378.0 MHz of the three extractions and is kept.

Divider input sensitivity
-------------------------

The divider must divide the highest tank frequency at the tank's smallest amplitude with
margin. Its own bench (`signoff run signoff/divider.toml`) drives the extracted divider
from a sine through 157 ohm into each pin, half the tank's resonant resistance, set so that
the pins carry the smallest differential peak of the bank at that corner. It climbs from
2.1 GHz in 500 MHz steps to the first frequency that fails and then halves the step three
times. A frequency passes when nine DIVOUT periods in a row each last 8 input periods. The
self-oscillation frequency is read with the inputs at rest.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude (mV)
     - Highest tank frequency (GHz)
     - Highest divided frequency (GHz)
     - Margin
     - Self-oscillation (GHz)
   * - tt
     - 527
     - 2.96
     - 6.85
     - 2.31
     - 4.42
   * - slow
     - 465
     - 2.90
     - 6.29
     - 2.17
     - 3.96
   * - fast
     - 586
     - 3.02
     - 7.16
     - 2.37
     - 4.92
   * - ff, 1.32 V, -20 C
     - 592
     - 3.04
     - 7.54
     - 2.48
     - 4.77

The margin must be at least 1.2 (divider.margin). The last row is the crossing of the
rated ranges with the highest tank frequency, run once outside CI. Under mismatch, ten
fixed-seed samples at slow divide up to 6.10 GHz at least (margin 2.10), also a recorded
run outside CI.

Model and phase noise
---------------------

The frequency model (`tultank.model`, doc/model.rst) solves the tank's susceptance from
block benches at each corner: the unit cell, the sensor path, the extracted core with the
pair at the loop's amplitude and common mode, and the top level's other loads at the tank
and CT. No parameter is fitted to a whole-circuit run. Its worst error against the
transistors over codes 0 to 15 is 0.42% at tt, 0.42% at slow and 0.40% at fast (model.err_pct, limit 1%, reading low at code 0),
with the transistor frequencies corrected for the time step. `python -m tultank.model
--code 7 --csens 100f --corner fast` prints the model's frequency at one point with its
error there.

The phase noise at 1 MHz offset, code 7, is an estimate: -118.3 dBc/Hz at tt, -118.4 at
slow and -117.9 at fast (model.pn_1m_dbc, stretch row at -105 dBc/Hz). It is a Leeson
estimate from ngspice `.noise` of the pair, head and amplitude loop at their operating
point, with the tank's Q and amplitude. ngspice has no periodic noise analysis, so the
oscillator's cyclostationary noise is not simulated, and the estimate is pessimistic
where the balanced pair's noise at the operating point exceeds its noise in oscillation.

.. image:: sensor_shift.png

Electrode bias
--------------

SENSP is coupled into TANKP through the sensor switch and sits near VSS, while SENSN is
the tank's common mode. About 0.25 to 0.41 V of DC therefore stands across the electrode
(SENSP below SENSN). A wetted electrode polarises under DC, so the system should choose
an electrode coating or a measurement sequence that tolerates it.

TEST mode
---------

TEST swaps the electrode for the on-chip 300 fF reference and hands the bank to SCODE.
The sensor switch's channel is held at VDD/10 in both modes, and the electrode moves the
TEST-mode frequency by 4.8 MHz from 0 to 200 fF at tt, SCODE 7 (tran bench with TEST high,
all three blocks extracted). Most of it is the drawn metal between the off switch's finger
strips. The sequencer judges the steps between codes, which this offset does not move. The sequencer waits 128 tester clocks
(2.56 us at its fastest clock of 50 MHz) after TEST rises and after every code change.

Mode changes
------------

Every mode change below was run from the state that the macro really leaves, an operating
point in the old mode held until its biases settled, and judged once a settled check
passed. The figures of power-up, EN low and TEST come from that clean-clone run, on the
three extractions. The longer records (EN low for 20 and 300 ns, the code changes, the
supply step and the TEST exit with CODE different from SCODE) ran outside CI on commit
bc330e8, with the core alone drawn.

- Power-up. EN must stay low until 30 ns after VDD has reached its rated range. The
  powerup bench ramps VDD, the IREF source and the logic inputs from 0 V in 5 ns and raises
  EN 30 ns later; the tank then reaches 90% of its amplitude in 36.7 ns at slow and
  12.7 ns at fast (code 15, 200 fF, powerup.t90_ns, against 50 ns). A fast start in
  the bias shorts the head's gate filter until the head carries its current, and the set
  point's holds are split between VDD and VSS, so both follow the ramp. EN tied to VDD is
  not a supported power-up. DIVOUT's frequency is final once the bank's bias has settled,
  as after a code change (below).
- EN low while running. EN low clears the loop's release latch and timer at once, so a
  restart is held like a first start. After 5 ns of EN low the envelope peaks at
  1.146 times its settled value at worst (enable.peak_ratio, against 1.2), with every
  varactor pair at 1.557 V or less. After 20 and 300 ns of EN low at fast, code 0 with
  no sensor, the peaks are 1.200 and 1.224 times, the latter being the first start-up's
  own overshoot there (733.9 against 599.5 mV), and the tank reaches 90% within 4.3 ns
  (copies of the enable deck).
- TEST rising. The reference path's bias settles after TEST rises, and in that time the
  amplitude dips to 198 mV at worst (loop.amp_min_edges_mv) before the loop restores
  it. The sequencer waits 2.56 us after TEST rises.
- TEST falling. The sensor switch's channel is held at VDD/10 in both modes, and the
  reference switch opens over a few tank cycles with its channels held off the junctions.
  From 50 ns after the fall the amplitude stays at 468 mV or more
  (testexit.amp_min_mv), every DIVOUT period lies within 7.68 to 8.25 tank periods,
  so no cycle is lost or added, and the reference channels stay at -0.219 V or above.
- Code change. The bank's units switch through their rhigh strings. A one-LSB change
  (7 to 8) settles to within 0.1 LSB in 577 ns at slow and 345 ns at fast, and a change
  from 0 to 15 or back within 789 ns at slow and 403 ns at fast, all inside the sequencer's
  2.56 us wait (make codestep, 1.5 us runs of commit bc330e8). On its way a one-LSB change passes 6.8 LSB
  beyond its target, because the drivers turn bit 3's units on before bits 0 to 2 are off,
  so a count of a running sensor should wait out the change. A TEST exit with CODE
  different from SCODE is such a change (one 800 ns run at slow, SCODE 15 to CODE 0, 200 fF,
  kept 466 mV or more from 50 ns after the fall and lost no DIVOUT cycle).
- Supply step. The frequency moves by 23.9 MHz/V at tt, code 7 (make pushing of commit bc330e8, supply
  50 mV either side), and the amplitude follows a 50 mV supply step to its new set point
  (0.45 VDD) within 4.1 ns (make supplystep).

.. image:: code_change.png

Self-test sequencer
-------------------

tultank_seq runs on the tester clock (10 to 50 MHz) and needs no register interface. Its
settings are static inputs, tied at the chip's top level or driven by the tester:

.. list-table::
   :header-rows: 1

   * - Input
     - Setting
   * - gate_short
     - low for the 1024-clock gate in silicon; high (256 clocks) only in simulation
   * - window[3:0]
     - window on each step's DNL in sixteenths of an LSB; 0 selects half an LSB
   * - step_low[19:0], step_high[19:0]
     - absolute limits on every step of the 1/N^2 figure, programmed for the tester clock
       in use (29 and 114 fF of capacitance, as tabulated in the sequencer note)

A sweep takes about 372 us at 50 MHz. DONE rises when the judgement is complete, FAIL
reports that a step failed, and FAIL_STEP names the first failing step (1 to 15). The
sequencer note (doc/sequencer.rst) gives the timing, the arithmetic and the testbench's
cases.

Layout
------

The drawn core (tultank_core) holds the pair, the 15 unit cells, the 4 bit drivers and the
rhigh strings in 93,551 um2, drawn in mirror-symmetric halves about the tank's axis, with
the unit cells of each bit in common-centroid order and dummy units at both ends. It
passes the kit's DRC and LVS (`signoff run signoff/core.toml`) and the project's own LU.b
and wide-metal spacing measurement (`make rules`). Its switched range at 2.5 GHz is 850 to
1091 fF over the corners (core.span_ff).

The sense block (tultank_sense, 12,997 um2) places the 10 pF coupling capacitor as two
58 um cap_cmim halves, since the kit allows at most 5625 um2 in one MIM, with TANKP on
their TopMetal1 and the 120 um sensor switch at their edge over the SENSP pad. The switch's
drains rise into a plate over the device and its sources run on Metal1 into a bus under
it, so the electrode reaches the tank through 19.6 fF while the switch is off. The sensor
path's series resistance at 2.5 GHz, TANKP to SENSP with TEST low, is 7.73 ohm at tt,
10.25 at slow and 7.18 at fast on the extracted layout with its wiring resistance, against
7.09, 9.54 and 6.53 on the schematic (sense_block.r_series_ohm, limit 20 ohm). The wiring
gives 0.46 to 0.58 ohm of the difference.

The divider (tultank_divider, 8,878 um2) draws each stage as a master over its slave turned
by 180 degrees, so both clock rows face one channel and each clock net is one straight,
mirrored line. Every latch is mirror-symmetric, and the data between latches runs on
matched Metal4 lanes. The stage-1 clock nets carry 5.5 fF of wiring each. Both blocks
pass the kit's DRC and LVS (`signoff run signoff/sense.toml`, `signoff/divider.toml`) and
the project's LU.b and wide-metal measurement (`make rules`).

.. image:: sense_layout.png
   :width: 420

.. image:: divider_layout.png
   :width: 420

Plots
-----

The plots are generated by doc/plots.py (`python3 doc/plots.py build/signoff/tultank
--model --codestep build/signoff/codestep`, where --model runs the model's block benches
for the shift plot), and the layout pictures by doc/layout_pictures.py. The frequency,
step DNL and start-up plots come from the sign-off run above (commit a5b7721, three
extractions). The sensor-shift plot (model, block benches on the extracted core) and the
code-change plot (extracted core, the other blocks from their schematics) come from the
runs of commit 1be6a3d and were not remade.

.. image:: frequency_code.png

.. image:: step_dnl.png

.. image:: startup.png

Open and unmet figures
----------------------

- The head, amplitude loop and bias are not drawn. They are simulated from their
  schematics with estimated wire loads, as is the top level's routing between blocks.
- The divider's margin under mismatch comes from one recorded run of 10 samples at slow,
  not from a row.
- The model reads 0.4% low at code 0 because its core bench holds the tank's common mode
  still (doc/model.rst); this is inside the 1% row and not corrected.
- A one-LSB code change passes 6.8 LSB beyond its target while the bank's units switch.
  The drivers, which are drawn in the core, are not changed.
