# tultank

tultank is a 2.5 GHz LC capacitance-to-frequency front end, delivered as hard IP on IHP
SG13G2 for a microfluidic dielectric sensor chip. An NMOS cross-coupled pair, fed from a
PMOS current-source head at the centre tap of an off-chip 2 nH inductor, oscillates with
the electrode, a 16-code switched-varactor coarse bank and its own parasitics. The coarse
code centres any electrode baseline. A CML divide-by-8 and a CML-to-CMOS buffer deliver
DIVOUT at f/8 for counting. In self-test, TEST swaps the electrode for an on-chip 300 fF
reference and the bank takes its code from SCODE.

Each bank unit holds two sg13_lv_nmos inversion varactors on one gate, which sits at the
differential virtual ground. Each varactor's channel is coupled to its own tank node by a
cap_cmim and biased through its own rhigh, so an off varactor carries about a third of
the differential peak on top of VDD. Complementary inverters drive the gate and the
channel bias to opposite rails through rhigh strings. Bits of 1, 2, 4 and 8 identical
unit cells, with strings of 8, 4, 2 and 1 unit resistors, give every bit the same Q, so
the capacitance steps stay uniform.

The amplitude loop holds the tank's differential peak near 0.45 VDD, inside the window
between the 400 mV floor and the varactors' 1.6 V limit. An NMOS source-follower peak
detector, AC coupled from the tank onto a bias at VDD/2, is compared with a replica
follower whose gate sits at that bias plus a set point taken from a string of like rhigh
units. The error integrates on a cap_cmim and sets the head's controlled part, beside a
fixed part from the IREF mirror. While EN is low the integrator is preset to its nominal
control, and it is released once the detector reaches half the set point (or after a
short timer). EN low clears the release at once, so every restart is held like a first
start. A rectified shunt from CT pulls the tank down whenever the detector passes
the set point, so start-up and TEST edges cannot carry the amplitude past the ceiling
while the integrator catches up. A higher inductor Q is not supported, because the head's
fixed part then drives the tank past the set point, so the amplitude rises above 0.46 VDD
and the varactors can pass 1.6 V in start-up.

```
          bench: 2 nH centre-tapped L, Q 10           bench: electrode 200..400 fF + 10 ohm
               TANKP ---L/2--- CT ---L/2--- TANKN           SENSP ----||---- SENSN (= TANKN)
                 |             |              |               |
 IREF --> [bias] --hbias--> [head: fixed + controlled, EN steering]   [sense: 10 pF + switch, 300 fF ref]
                 |             ^      |                       |
                 |     [amplitude loop: detector, replica, integrator, CT shunt]
                 +-------- tank nodes --------+---------------+
                 |  [core: pair, bank of 4 bits and 15 unit cells, drivers, rhigh strings]
 CODE, SCODE, TEST --> [drivers]
                 +--> [divider: AC-coupled CML /2 /2 /2, CML-to-CMOS buffer] --> DIVOUT
```

Three blocks are drawn, each by a short script from its schematic's sizes with the
helpers of `tultank/draw.py`. The core (pair, bank, drivers and strings, `tultank/layout.py`)
is drawn in mirror-symmetric halves, with the units of each bit in common-centroid order
and shorted dummy units at both ends. The sense block (`tultank/layout_sense.py`) keeps
the sensor path short and wide on the top metals, and the divider with its buffer
(`tultank/layout_divider.py`) draws every latch mirror-symmetric with matched clock and
data routes. Every whole-circuit bench simulates the three from their extractions; the
head, amplitude loop and bias are schematics with estimated wire loads.

![Drawn core](doc/core_layout.png)

![Drawn sense block](doc/sense_layout.png)

![Drawn divider and buffer](doc/divider_layout.png)

## Results

Every figure below comes from the clean-clone `.ci/run` of commit a5b7721, whose
`signoff run signoff/tultank.toml` simulated every bench at every corner on the
extractions of the three drawn blocks (`make layout`: the core, the sense block and the
divider with its buffer, each as its capacitance extraction), with the head, amplitude
loop and bias from their schematics, and ended SIGNOFF PASS. The two rows of the drawn
blocks alone come from `signoff run` of signoff/sense.toml (on the sense block's
extraction with its wiring resistance) and signoff/divider.toml in the same run.
Corners: tt (1.2 V, 27 C, 50 uA), slow (ss, 1.08 V, -20 C, 45 uA, worst-case R and C) and
fast (ff, 1.32 V, 85 C, 55 uA, best-case R and C). Every tank frequency is corrected for
the trapezoidal time step (doc/step_study.rst). Every limit is met.

| Figure | Limit | tt | slow | fast | Run (figure) |
|---|---|---|---|---|---|
| Code 0, 100 fF sensor (GHz) | at least 2.60 | 2.868 | 2.815 | 2.925 | bank.f_code0_ghz |
| Code 15, 100 fF sensor (GHz) | at most 2.40 | 2.238 | 2.161 | 2.324 | bank.f_code15_ghz |
| Worst step DNL (LSB) | at most 0.5 | 0.0041 | 0.0049 | 0.0062 | bank.dnl_worst_lsb |
| Smallest amplitude over the 26 bank runs (mV, differential peak) | at least 400 | 527 | 466 | 587 | bank.amp_min_mv |
| Largest amplitude over the 26 bank runs (mV) |  | 547 | 487 | 610 | bank.amp_max_mv |
| Largest varactor terminal-pair voltage, bank (V) | at most 1.6 | 1.374 | 1.254 | 1.506 | bank.varactor_peak_v |
| Divider ratio, lowest of 26 runs | at least 7.99 | 7.99948 | 7.99971 | 7.99968 | bank.ratio_min |
| Divider ratio, highest of 26 runs | at most 8.01 | 8.00020 | 8.00081 | 8.00023 | bank.ratio_max |
| DIVOUT at code 0, no sensor (MHz) |  | 369.7 | 362.3 | 377.3 | bank.divout_max_mhz |
| Shift for 100 fF at code 7 (MHz) | at least 45 | 54.3 | 50.0 | 58.9 | sense.shift_mhz |
| DC across the electrode, code 7 (mV, SENSP against SENSN) |  | -314 | -408 | -243 | sense.electrode_dc_mv |
| Enable to 90% amplitude (ns) | at most 50 | 14.6 | 23.4 | 10.7 | startup.t90_ns |
| Largest varactor terminal-pair voltage in start-up (V) | at most 1.6 | 1.418 | 1.263 | 1.557 | startup.varactor_peak_v |
| Loop overshoot after a load step, codes 0 and 15 (%) | at most 20 | 3.17 | 2.50 | 4.92 | loop.overshoot_pct |
| Lowest amplitude from 50 ns after TEST falls (mV) | at least 400 | 523 | 468 | 581 | testexit.amp_min_mv |
| Shortest and longest DIVOUT period through the TEST fall (tank periods) | 7.5 to 8.5 | 7.76 to 8.21 | 7.82 to 8.25 | 7.68 to 8.15 | testexit.divout_period_min, divout_period_max |
| Lowest reference switch channel after TEST falls (V) | at least -0.3 | -0.180 | -0.219 | -0.158 | testexit.ref_channel_min_v |
| Largest varactor terminal-pair voltage, TEST exit (V) | at most 1.6 | 1.386 | 1.266 | 1.536 | testexit.varactor_peak_v |
| Peak after 5 ns of EN low, over the settled amplitude | at most 1.2 | 1.146 | 1.100 | 1.112 | enable.peak_ratio |
| Largest varactor terminal-pair voltage, EN low and restart (V) | at most 1.6 | 1.418 | 1.263 | 1.557 | enable.varactor_peak_v |
| Code 7 frequency (GHz) | 2.40 to 2.60 at tt | 2.517 | 2.446 | 2.593 | tran.f_ghz |
| Code 7 amplitude (mV) |  | 532 | 473 | 591 | tran.amp_mv |
| Code 7 divider ratio | 7.99 to 8.01 | 7.99993 | 7.99988 | 7.99996 | tran.ratio |
| Supply power (mW) | at most 12 at tt | 5.56 | 4.38 | 7.16 | tran.power_mw |
| Drift from -20 C to 85 C at code 7 (%) | at most 2 (stretch) | 0.063 | 0.053 | 0.099 | drift.drift_pct |
| Model error against the transistors, codes 0 to 15 (%) | at most 1 | 0.206 | 0.219 | 0.186 | model.err_pct |
| Phase noise at 1 MHz, code 7, estimate (dBc/Hz) | at most -105 (stretch) | -118.3 | -118.4 | -117.9 | model.pn_1m_dbc |
| Step DNL 7 to 8, 20 mismatch samples (LSB) | -0.5 to 0.5 | -0.0032 to 0.0072 | | | step78.dnl_lsb |
| Amplitude at code 15, 200 fF, 10 mismatch samples (mV) | at least 400 | | 445 (lowest) | | amplitude_mismatch.amp_mv |
| Power-up, EN 30 ns after a 5 ns supply ramp, to 90% amplitude (ns) | at most 50 | | 36.7 | 12.7 | powerup.t90_ns |
| Sensor path series resistance at 2.5 GHz, TANKP to SENSP, TEST low (ohm) | at most 20 | 7.73 | 10.25 | 7.18 | sense_block.r_series_ohm (signoff/sense.toml) |
| Divider: highest input frequency divided by 8 at the tank's smallest amplitude (GHz) |  | 6.85 | 6.29 | 7.16 | divider.fmax_ghz (signoff/divider.toml) |
| Divider margin over the highest tank frequency | at least 1.2 | 2.31 | 2.17 | 2.37 | divider.margin |
| Divider self-oscillation, inputs at rest (GHz) |  | 4.42 | 3.96 | 4.92 | divider.self_osc_ghz |

The loop holds the amplitude at 0.43 to 0.46 VDD over every code, the sensor range and
TEST mode. Leaving TEST, a short EN low, power-up and code changes each have their own run,
and the datasheet (`doc/datasheet.rst`) gives their figures: EN must rise at least 30 ns
after the supply is up, and a code change settles to 0.1 LSB within 0.79 us at slow,
inside the sequencer's 2.56 us wait. The frequency model (`doc/model.rst`) predicts every
code from block benches, with no fit to a whole-circuit run. The sequencer
(`doc/sequencer.rst`) passes its testbench, its reset test, the kit's stock OpenROAD flow
and a mixed-signal run in which its RTL drives the transistor circuit through d_cosim. The
three drawn blocks pass the kit's DRC and LVS (`signoff run` of signoff/core.toml,
sense.toml and divider.toml) and the project's LU.b and wide-metal spacing measurement
(`make rules`). The sense block holds the sensor path's series resistance at 2.5 GHz to
10.25 ohm at worst (slow) against 20, and the divider divides 2.17 times the highest tank
frequency at the tank's smallest amplitude at worst (slow) against 1.2, with its
self-oscillation at 3.96 to 4.92 GHz (datasheet). The crossings of the
rated ranges are in `doc/crossings.rst`, and nothing stands in `signoff/pending`.

## Set-up

The kit, ngspice, Magic, netgen, Icarus Verilog, Yosys, OpenROAD-flow-scripts
(`FLOW_HOME`) and `signoff` come with the machine (`PDK_ROOT` names the kit). Every make
target builds the project's own Python environment in build/venv from `requirements.txt`
on first use (numpy and scipy, pytest, cocotb, matplotlib for the datasheet's plots, and
klayout with psutil for the kit's PCells), and every analog bench first draws the three
blocks and extracts them, so a fresh clone needs nothing else.

```
make tran CORNER=tt CODE=7 CSENS=100f   # the whole circuit: frequency, amplitude, supply current
make test                               # tests, kit-rule measurement, both sign-off runs, pending list
```

`signoff` is a tool the project needs, and only a last line of SIGNOFF PASS is signed off.

## Commands

CORNER is tt, slow or fast (default tt), CODE and SCODE are integers from 0 to 15, TEST is 0
or 1, and CSENS is a capacitance from 0 to 200 fF (for example 100f). A design run refuses
anything else before it builds or simulates. The times are wall times of one run on one
core of an 8-core machine.

| Command | What it does | Time |
|---|---|---|
| `make tran CORNER=slow CODE=7 CSENS=100f` | Whole circuit at one code and sensor (SCODE and TEST too): frequency, amplitude, divider ratio, current and power | 1 min |
| `make bank CORNER=tt` | Codes 0 to 15 from their own operating points, the sensor range at codes 0, 7, 8 and 15, and TEST mode at SCODE 0 and 15: frequencies, step DNL, amplitude, varactor voltage, divider ratio and DIVOUT's highest frequency | 6 min |
| `make loop CORNER=fast` | Load steps with the loop closed at codes 0 and 15, and TEST rising: overshoot, amplitude after the edges, varactor voltage | 3 min |
| `make testexit CORNER=slow` | TEST falling after a settled self-test at codes 0 and 15 with 0 and 200 fF: amplitude, DIVOUT periods, reference channel, varactor voltage | 5 min |
| `make enable CORNER=fast` | EN low for 5 ns while running at code 0 with no sensor: restart peak and varactor voltage | 1.5 min |
| `make powerup CORNER=slow` | The supply ramped from 0 V, EN 30 ns later: start-up time and varactor voltage (rows at slow and fast) | 1.5 min |
| `make sense`, `make startup`, `make drift` | Sensor shift and electrode DC; start-up at codes 0 and 15; drift from -20 to 85 C | 1, 3, 1 min |
| `make step78` | Codes 0, 7, 8 and 15 of one mismatch draw at tt | 1 min |
| `make model CORNER=fast CODE=7 CSENS=100f` | The model at one point (`python -m tultank.model`): frequency, its error against one transistor run there, the spread from unit mismatch and the phase-noise estimate | 1.5 min |
| `make model-bench CORNER=slow` | The model's sign-off bench at one corner: block benches, codes 0 to 15 on the transistors, err_pct and pn_1m_dbc | 2 min |
| `make model-records` | The model's records over codes, sensor and corners for `doc/model.rst` (not run by CI) | 10 min |
| `make test-table` | Rewrites the model's TEST-mode frequencies, `tultank/model_test_mode.json`, for the sequencer's testbench | 4 min |
| `make -j6 codestep` | Code changes 7 to 8, 0 to 15 and 15 to 0 at slow and fast, 1.5 us each (not run by CI) | 12 min |
| `make pushing`, `make supplystep` | Frequency pushing and a 50 mV supply step at tt (not run by CI) | 2, 4 min |
| `make -j5 crossings` | The crossing bench at the nine crossings of the rated ranges in `benches/crossings.toml` (not run by CI) | 12 min |
| `make cosim` | Builds the sequencer for the mixed-signal bench (`signoff sim signoff/tultank.toml cosim` runs it, 4 min) | seconds |
| `make layout` | Draws the core, the sense block and the divider (build/layout/*.gds) and writes the project's netlists of their extractions | 1 min |
| `make rules` | The project's own measurement of the kit's LU.b and wide-metal spacing rules on each drawn block | 1 min |
| `make picture` | Rewrites the three layout pictures in `doc/` from the drawn blocks | seconds |
| `signoff run signoff/sense.toml`, `signoff run signoff/divider.toml` | A drawn block on its own: DRC, LVS, extraction and its row (the sensor path's series resistance; the divider's input sensitivity at every corner) | 10 s, 1 min |
| `make testmode` | The sequencer's cocotb testbench on Icarus around the model's TEST-mode frequencies: failures and codes checked | 1 min |
| `make reset` | The sequencer's reset test in Icarus: outputs unknown after reset | seconds |
| `make flow` | The sequencer through the kit's stock OpenROAD flow into build/flow, timed at the slow and fast corners, with the kit's DRC of the routed block | 16 min |
| `make pytest` | Tests of the frequency extractor, the input checks, the model, the sequencer's arithmetic, the rule measurement and the netlist repair | 40 s |
| `make cases` | Rewrites the extractor's test waveforms in `tests/cases` | seconds |
| `make test` | The CI command: tests, rule measurement, `signoff run` of the core, the sense block, the divider and tultank, then the pending list | 27 min |
| `python3 doc/plots.py build/signoff/tultank --codestep build/signoff/codestep` | Rewrites the datasheet's plots from a finished sign-off run and the code-change runs | seconds |

`signoff sim signoff/tultank.toml BENCH --corner CORNER` reruns any bench of the sign-off.

## Sign-off

`signoff run signoff/core.toml` checks the drawn core: the kit's DRC deck, LVS against
`spice/tultank_core.sp`, the extraction, and the core's own rows, and it plants the layout
fault in tests/faults (each pair transistor's gate routed to its own drain) and requires LVS
to catch it. `signoff run signoff/sense.toml` and `signoff/divider.toml` do the same for the
sense block and the divider with their own rows. `signoff run signoff/tultank.toml`
simulates every bench at every corner on the three extractions and holds each figure to
the specification's limits and to the project's own rows. It plants the circuit faults (the
sensor switch drawn at 15 um instead of 120 um, and the sensor path's two coupling
capacitor halves drawn at 20 um instead of 58 um, which the model reads), redraws and
extracts the sense block from the patched schematic, and the sensor-shift row must catch
both, and the logic fault (the sequencer's
settling wait sized at the slowest tester clock), which the testmode bench must catch.
While anything stands in `signoff/pending` the verdict is at best SIGNOFF OPEN, which is
not a sign-off.

## CI time

The clean-clone `.ci/run` of commit a5b7721 with an empty HOME took 26.6 minutes of wall
time on an 8-core machine and 125.1 CPU-minutes (7452 s user and 54 s system, from
`/usr/bin/time`), against the aims of 30 minutes on 8 cores and 150 CPU-minutes, and ended
SIGNOFF PASS for all four configurations (core, sense, divider, tultank). No 2-core
machine was tried; there the CPU time would set the wall time at about 63 minutes. The
same run's bench folders put the bank at 6 to 7.5 minutes a corner, the testexit bench at
about 5, and the flow at 15.7 minutes of wall time, of which the kit's DRC of the routed
block took 9 (OpenROAD-flow-scripts used 15 CPU-minutes); the flow starts about 10 minutes into
the run and ends last. The model bench counted its own 11.2 CPU-minutes over the three
corners. The clean-clone run of commit d6763be (the extraction repair's capacitor merge
rewritten, the same netlists) printed the same 688 figures, ended SIGNOFF PASS for all four
and took 26.6 minutes and 129.4 CPU-minutes (7711 s user, 54 s system). The clean-clone
run of commit 2a33dc4, whose sources differ from d6763be in documents alone, ended SIGNOFF
PASS for all four, with the same bank amplitude, overshoot, start-up, power-up and mismatch
amplitude figures as the table above (the others were not compared), but took 32.5 minutes
and 149.8 CPU-minutes (8895 s user, 93 s system, from bash `time`) on an 8-core machine of
the same kind: 2.5 minutes over the 30-minute aim and 0.2 CPU-minutes under the CPU aim.
The same sources took 16% more CPU time in that run than in the run of d6763be, more than
the margin that the earlier runs left; what made that run slower was not measured. The
clean-clone runs of commit 394c1ab (the three extractions at a 16 ps step) and 0b48939
(24 ps, truncation control as before) took 30.9 and 29.9 minutes and 185.5 and 159.6
CPU-minutes, both ending SIGNOFF PASS; doc/failures.rst (section "CI time on the three
extractions") says what changed. Most benches run at a 24 ps maximum step with
trtol=20 and the step correction, the loop bench at 16 ps with trtol=7 and the tran and
cosim benches at 8 ps, and the whole-circuit decks use KLU.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.2 V, rated 1.08 to 1.32 V |
| TANKP, TANKN | analog | tank nodes, to the inductor ends |
| CT | analog | inductor centre tap, fed by the head |
| SENSP | analog | electrode terminal, AC coupled into TANKP through the sensor switch |
| SENSN | analog | electrode terminal, a second pin on the TANKN net |
| IREF | input | 50 uA reference current sunk into the macro, 10% tolerance |
| EN | input | steers the head current into CT and enables the divider and buffer; the head and mirror stay on. While EN is low, CT is pre-biased near the pair's threshold and DIVOUT is parked low |
| TEST | input | self-test: reference in, electrode out, drivers take SCODE |
| CODE[3:0] | input | coarse code in normal operation; code 0 is the highest frequency |
| SCODE[3:0] | input | coarse code from the sequencer in self-test |
| DIVOUT | output | CMOS clock at f/8 |

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit a block; `tultank.sp` is the top level |
| `benches/` | ngspice decks, one a bench, `parts.inc` with the bench inductor, electrode, reference current, logic drivers and DIVOUT load, `core.sp`, `sense_block.sp` and `divider.sp` for the drawn blocks alone, and `crossings.toml` with the crossing corners, `codestep.toml` and `supply.toml` for the records outside CI; `benches/model` holds the model's cell benches, and `cosim_seq.sv` the wrapper that loads the sequencer into the mixed-signal bench |
| `tultank/` | `freq.py`, the frequency extractor that turns the decks' waveforms into figures; `model.py`, the frequency model and its phase-noise estimate, with `model_test_mode.json` that it generates; `testmode.py`, the sequencer's arithmetic and the TEST-mode model file reader for its testbench; `draw.py`, the drawing helpers, and `layout.py`, `layout_sense.py` and `layout_divider.py`, which draw the three blocks; `extracted.py`, which turns Magic's netlists of them into the ones the benches simulate; `rules.py`, the kit-rule measurement |
| `signoff/` | The sign-off configurations of tultank and of the three drawn blocks, the copy of the locked limits and the pending list |
| `rtl/` | `tultank_seq.sv`, the test-mode sequencer |
| `flow/` | The sequencer's flow configuration, constraints and the script that runs the stock flow and reads its figures |
| `tests/` | Tests; `tests/cases` holds the waveforms they read and the generators of those and of the small test layouts, `tests/faults` the planted faults, `tests/testmode` the sequencer's testbench and `tests/reset` its reset test |
| `doc/` | The datasheet with its plots and their generator, design review, design failures, the time-step study, the crossing record, the model and its records, the sequencer and the layout pictures with their generator |
