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
short timer). A rectified shunt from CT pulls the tank down whenever the detector passes
the set point, so start-up and TEST edges cannot carry the amplitude past the ceiling
while the integrator catches up.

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
                 +--> [div8: AC-coupled CML /2 /2 /2] --> [c2c] --> DIVOUT
```

The core (pair, bank, drivers and strings) is drawn by `tultank/layout.py` in
mirror-symmetric halves, with the units of each bit in common-centroid order and shorted
dummy units at both ends. Every bench simulates the core from its extracted layout.

![Drawn core](doc/core_layout.png)

## Results

Every figure below comes from `signoff run signoff/tultank.toml` on commit 900d467, the
first with trapezoidal integration at 8 ps (doc/step_study.rst), which simulated every
bench at every corner on the extracted core (`make layout`), with the other blocks from
their schematics. `signoff sim signoff/tultank.toml BENCH --corner CORNER` reruns
one bench. Corners: tt (1.2 V, 27 C, 50 uA), slow (ss, 1.08 V, -20 C, 45 uA, worst-case
R and C) and fast (ff, 1.32 V, 85 C, 55 uA, best-case R and C). Every limit is met.

| Figure | Limit | tt | slow | fast | Run (figure) |
|---|---|---|---|---|---|
| Code 0, 100 fF sensor (GHz) | at least 2.60 | 2.879 | 2.825 | 2.937 | bank.f_code0_ghz |
| Code 15, 100 fF sensor (GHz) | at most 2.40 | 2.244 | 2.166 | 2.330 | bank.f_code15_ghz |
| Worst step DNL (LSB) | at most 0.5 | 0.0037 | 0.0041 | 0.0032 | bank.dnl_worst_lsb |
| Step DNL 7 to 8, 20 mismatch samples (LSB) | -0.5 to 0.5 | -0.0051 to 0.0102 | | | step78.dnl_lsb |
| Smallest amplitude over the 26 bank runs (mV, differential peak) | at least 400 | 525 | 469 | 582 | bank.amp_min_mv |
| Largest amplitude over the 26 bank runs (mV) |  | 545 | 486 | 606 | bank.amp_max_mv |
| Largest varactor terminal-pair voltage, bank (V) | at most 1.6 | 1.365 | 1.238 | 1.493 | bank.varactor_peak_v |
| Largest varactor terminal-pair voltage in start-up (V) | at most 1.6 | 1.402 | 1.253 | 1.542 | startup.varactor_peak_v |
| Divider ratio, lowest of 26 runs | at least 7.99 | 7.99989 | 7.99982 | 7.99993 | bank.ratio_min |
| Divider ratio, highest of 26 runs | at most 8.01 | 8.00000 | 7.99999 | 8.00002 | bank.ratio_max |
| DIVOUT at code 0, no sensor (MHz) |  | 371.2 | 363.7 | 379.0 | bank.divout_max_mhz |
| Loop overshoot after a load step, codes 0 and 15 (%) | at most 20 | 2.13 | 1.47 | 3.80 | loop.overshoot_pct |
| Lowest amplitude after the TEST and code edges (mV) |  | 159 | 157 | 268 | loop.amp_min_edges_mv |
| Highest amplitude after the TEST and code edges (mV) |  | 710 | 626 | 739 | loop.amp_max_edges_mv |
| Largest varactor terminal-pair voltage, loop bench (V) | at most 1.6 | 1.402 | 1.258 | 1.542 | loop.varactor_peak_v |
| Shift for 100 fF at code 7 (MHz) | at least 45 | 54.7 | 50.3 | 59.3 | sense.shift_mhz |
| DC across the electrode, code 7 (mV, SENSP against SENSN) |  | -316 | -409 | -241 | sense.electrode_dc_mv |
| Lowest reference switch channel, reference out (V) | at least -0.3 | 0.372 | 0.345 | 0.405 | sense.ref_channel_min_v |
| Enable to 90% amplitude (ns) | at most 50 | 14.3 | 22.6 | 10.4 | startup.t90_ns |
| Code 7 frequency (GHz) | 2.40 to 2.60 at tt | 2.527 | 2.455 | 2.604 | tran.f_ghz |
| Code 7 amplitude (mV) |  | 531 | 474 | 588 | tran.amp_mv |
| Code 7 divider ratio | 7.99 to 8.01 | 7.99997 | 7.99994 | 7.99997 | tran.ratio |
| Supply power (mW) | at most 12 at tt | 5.27 | 4.19 | 6.77 | tran.power_mw |
| Drift from -20 C to 85 C at code 7 (%) | at most 2 (stretch) | 0.061 | 0.057 | 0.100 | drift.drift_pct |

The loop holds the amplitude at 0.43 to 0.46 VDD over every code, the sensor range and
TEST mode, so the amplitude and varactor rows that the open-loop first cut missed are
now met with margin. The loop's overshoot is read after a bench switch puts about 10% of
the tank's loss across it for 30 ns: it is the excursion past the final value as a share
of the first excursion, at each of the two edges. TEST rising briefly pulls the amplitude
below 400 mV (157 mV at slow) while the reference path's bias settles, and TEST falling
peaks at 739 mV at fast; the sequencer's wait after each edge covers both. The
start-up bench's head-current figure (startup.head_t90_ns) now includes the loop's own
settling of the controlled part, so it is printed but not compared with the first cut.

The frequency model (`doc/model.rst`) is judged by its own bench (model) in every
sign-off run, on the extracted core; the figures here come from the clean-clone
`.ci/run` of commit f15d4f2.
Its worst error against the transistors over codes 0 to 15 is 0.053% at tt, 0.049% at
slow and 0.041% at fast (model.err_pct, against 1%). Its phase-noise
estimate at 1 MHz and code 7 is -118.9, -119.0 and -118.5 dBc/Hz (model.pn_1m_dbc,
stretch row at -105), an estimate from `.noise` at the operating point.

The sequencer (`doc/sequencer.rst`) passes its testbench around the model's TEST-mode
frequencies (testmode.failures 0 over 336 checked codes), its reset test (reset.unknowns
0) and the kit's stock OpenROAD flow (setup slack 0.930 ns at slow, hold slack 0.112 ns
at fast, no routing or DRC violation). In the mixed-signal run at tt (cosim), its RTL
drives SCODE of the transistor circuit through d_cosim and stores 91 and 89 DIVOUT counts
at SCODE 0 and 1 against 92.3 and 90.4 cycles inside its gates (cosim.count_error 1.40,
against 2).

The datasheet is `doc/datasheet.rst`.

The drawn core passes the kit's DRC and LVS (`signoff run signoff/core.toml`, 93,551 um2)
and the project's own LU.b and wide-metal spacing measurement (`make rules`, no
violation). Its switched range at 2.5 GHz is 850 to 1091 fF over the corners (core.span_ff,
against 810 fF). The crossings of the rated ranges are in `doc/crossings.rst`.

At the slow corner some operating points are reached only by ngspice's transient
fallback, which `signoff run` notes for the bank, sense, tran and drift benches.
`doc/failures.rst` gives the earlier run that showed no node floats in the schematic.

The whole `.ci/run` on a clean clone of commit a47026e with an empty HOME took 58.9
minutes on 8 cores and ended SIGNOFF PASS for both configurations: set-up, the drawn
core and its sign-off about 5 minutes, the tultank benches 50.8 minutes, and the three
planted faults 6.6 minutes. signoff started the bank (about 18 minutes a corner at the
trapezoidal 8 ps step) and the 20 mismatch samples first, and the mixed-signal run
(cosim, about 26 minutes on one core) and the flow (about 17 minutes) only after them,
so the cosim run sets the end. That is over the 30 minutes that CI aims at, and it
stands in `signoff/pending`.

## Set-up

The kit, ngspice, Magic, netgen, Icarus Verilog, Yosys, OpenROAD-flow-scripts
(`FLOW_HOME`) and `signoff` come with the machine (`PDK_ROOT` names the kit). Every make
target builds the project's own Python environment in build/venv from `requirements.txt`
on first use (numpy and scipy, pytest, cocotb, matplotlib for the datasheet's plots, and
klayout with psutil for the kit's PCells), and
every analog bench first draws the core and extracts it, so a fresh clone
needs nothing else.

```
make tran CORNER=tt CODE=7 CSENS=100f   # the whole circuit: frequency, amplitude, supply current
make test                               # tests, kit-rule measurement, both sign-off runs, pending list
```

## Commands

| Command | What it does |
|---|---|
| `make tran CORNER=slow CODE=7 CSENS=100f` | Whole circuit at one code and sensor: frequency, amplitude, divider ratio, current and power |
| `make bank CORNER=tt` | Codes 0 to 15 from their own operating points, the sensor range at codes 0, 7, 8 and 15, and TEST mode at SCODE 0 and 15: frequencies, step DNL, amplitude, varactor voltage, divider ratio and DIVOUT's highest frequency |
| `make loop CORNER=fast` | Load steps with the loop closed at codes 0 and 15, then TEST and code edges while running: overshoot, amplitude after the edges, varactor voltage |
| `make sense`, `make startup`, `make drift` | One bench at `CORNER` |
| `make step78` | Codes 0, 7, 8 and 15 of one mismatch draw at tt |
| `make model CORNER=fast CODE=7 CSENS=100f` | The model at one point (`python -m tultank.model`): frequency, its error against one transistor run there, the spread from unit mismatch and the phase-noise estimate |
| `make model-bench CORNER=slow` | The model's sign-off bench at one corner: cell benches, codes 0 to 15 on the transistors, err_pct and pn_1m_dbc |
| `make model-records` | The model's records over codes, sensor and corners for `doc/model.rst` (not run by CI) |
| `make test-table` | Rewrites the model's TEST-mode frequencies, `tultank/model_test_mode.json`, for the sequencer's testbench |
| `make cosim` | Builds the sequencer for the mixed-signal bench (`signoff sim signoff/tultank.toml cosim` runs it) |
| `python3 doc/plots.py build/signoff/tultank` | Rewrites the datasheet's plots from a finished sign-off run |
| `make -j4 crossings` | The crossing bench at the nine crossings of the rated ranges in `benches/crossings.toml` (not run by CI) |
| `make layout` | Draws the core (build/layout/tultank_core.gds) and writes the project's netlist of its extraction |
| `make rules` | The project's own measurement of the kit's LU.b and wide-metal spacing rules on the drawn core |
| `make picture` | Rewrites `doc/core_layout.png` from the drawn core |
| `make testmode` | The sequencer's cocotb testbench on Icarus around the model's TEST-mode frequencies (tultank/model_test_mode.json): failures and codes checked |
| `make reset` | The sequencer's reset test in Icarus: outputs unknown after reset |
| `make flow` | The sequencer through the kit's stock OpenROAD flow into build/flow, timed at the slow and fast corners, with the kit's DRC of the routed block |
| `make pytest` | Tests of the frequency extractor, the loop figures, the model, the sequencer's arithmetic, the rule measurement and the netlist repair |
| `make cases` | Rewrites the extractor's test waveforms in `tests/cases` |
| `make test` | The CI command: tests, rule measurement, `signoff run` of the core and of tultank, then the pending list |

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/core.toml` checks the drawn
core: the kit's DRC deck, LVS against `spice/tultank_core.sp`, the extraction, and the
core's own rows, and it plants the layout fault in tests/faults (each pair transistor's
gate routed to its own drain) and requires LVS to catch it. `signoff run
signoff/tultank.toml` simulates every bench at every corner on the extracted core and
holds each figure to the specification's limits and to the project's own rows, and
plants the circuit faults (the sensor switch drawn at 15 um instead of 120 um, and the
sensor path's coupling capacitor drawn at 28 um instead of 82 um, which the model reads),
which the sensor-shift row must catch, and the logic fault (the sequencer's settling wait sized at
the slowest tester clock), which the testmode bench must catch. Only a last line of SIGNOFF PASS is signed off. While
anything stands in `signoff/pending` the verdict is at best SIGNOFF OPEN, which is not a
sign-off.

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
| `benches/` | ngspice decks, one a bench, `parts.inc` with the bench inductor, electrode, reference current, logic drivers and DIVOUT load, `core.sp` for the core alone, and `crossings.toml` with the crossing corners; `benches/model` holds the model's cell benches, and `cosim_seq.sv` the wrapper that loads the sequencer into the mixed-signal bench |
| `tultank/` | `freq.py`, the frequency extractor that turns the decks' waveforms into figures; `model.py`, the frequency model and its phase-noise estimate, with `model_test_mode.json` that it generates; `testmode.py`, the sequencer's arithmetic and the TEST-mode model file reader for its testbench; `layout.py`, which draws the core; `extracted.py`, which turns Magic's netlist of it into the one the benches simulate; `rules.py`, the kit-rule measurement |
| `signoff/` | The sign-off configurations of tultank and of the drawn core, the copy of the locked limits and the pending list |
| `rtl/` | `tultank_seq.sv`, the test-mode sequencer |
| `flow/` | The sequencer's flow configuration, constraints and the script that runs the stock flow and reads its figures |
| `tests/` | Tests; `tests/cases` holds the waveforms they read and the generators of those and of the small test layouts, `tests/faults` the planted faults, `tests/testmode` the sequencer's testbench and `tests/reset` its reset test |
| `doc/` | The datasheet with its plots and their generator, design review, design failures, the time-step study, the crossing record, the model and its records, the sequencer and the layout picture with its generator |
