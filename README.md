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

```
          bench: 2 nH centre-tapped L, Q 10           bench: electrode 200..400 fF + 10 ohm
               TANKP ---L/2--- CT ---L/2--- TANKN           SENSP ----||---- SENSN (= TANKN)
                 |             |              |               |
 IREF --> [bias] --hbias--> [head, EN steering, MSB level]  [sense: 10 pF + switch, 300 fF ref]
                 |                            |               |
                 +-------- tank nodes --------+---------------+
                 |  [pair]  [bank: 4 bits, 15 unit cells, drivers, rhigh strings]
 CODE, SCODE, TEST --> [drivers]
                 +--> [div8: AC-coupled CML /2 /2 /2] --> [c2c] --> DIVOUT
```

## Results

All figures are from the schematic (no layout is drawn yet), simulated in ngspice with the
kit's corner models by one `signoff run signoff/tultank.toml`;
`signoff sim signoff/tultank.toml BENCH --corner CORNER` reruns one bench. Corners:
tt (1.2 V, 27 C, 50 uA), slow (ss, 1.08 V, -20 C, 45 uA, worst-case R and C) and fast (ff,
1.32 V, 85 C, 55 uA, best-case R and C). A figure in bold misses its limit.

| Figure | Limit | tt | slow | fast | Run (figure) |
|---|---|---|---|---|---|
| Code 0, 100 fF sensor (GHz) | at least 2.60 | 3.103 | 3.063 | 3.139 | signoff run (bank.f_code0_ghz) |
| Code 15, 100 fF sensor (GHz) | at most 2.40 | 2.186 | 2.112 | 2.267 | signoff run (bank.f_code15_ghz) |
| Worst step DNL (LSB) | at most 0.5 | 0.104 | 0.096 | 0.113 | signoff run (bank.dnl_worst_lsb) |
| Step DNL 7 to 8, 20 mismatch samples (LSB) | -0.5 to 0.5 | -0.045 to -0.028 | | | signoff run (step78.dnl_lsb) |
| Smallest amplitude over the 26 bank runs (mV, differential peak) | at least 400 | **373** | **274** | 425 | signoff run (bank.amp_min_mv) |
| Largest amplitude over the 26 bank runs (mV) |  | 603 | 491 | 658 | signoff run (bank.amp_max_mv) |
| Largest varactor terminal-pair voltage, bank (V) | at most 1.6 | 1.579 | 1.396 | **1.720** | signoff run (bank.varactor_peak_v) |
| Largest varactor terminal-pair voltage in start-up (V) | at most 1.6 | 1.492 | 1.326 | **1.632** | signoff run (startup.varactor_peak_v) |
| Divider ratio, lowest of 26 runs | at least 7.99 | 7.99997 | 7.99975 | 7.99998 | signoff run (bank.ratio_min) |
| Divider ratio, highest of 26 runs | at most 8.01 | 8.00001 | 8.00002 | 8.00002 | signoff run (bank.ratio_max) |
| DIVOUT at code 0, no sensor (MHz) |  | 403.1 | 397.7 | 407.2 | signoff run (bank.divout_max_mhz) |
| Shift for 100 fF at code 7 (MHz) | at least 45 | 57.8 | 54.2 | 60.5 | signoff run (sense.shift_mhz) |
| Lowest reference switch channel, reference out (V) | at least -0.3 | 0.363 | 0.363 | 0.389 | signoff run (sense.ref_channel_min_v) |
| Enable to 90% amplitude (ns) | at most 50 | 16.2 | 24.2 | 12.1 | signoff run (startup.t90_ns) |
| Head current to 90% after enable (ns) |  | 0.27 | 0.35 | 0.22 | startup waveforms of that run (startup.head_t90_ns, see below) |
| Code 7 frequency (GHz) | 2.40 to 2.60 at tt | 2.535 | 2.468 | 2.605 | signoff run (tran.f_ghz) |
| Code 7 amplitude (mV) |  | 447 | 351 | 519 | signoff run (tran.amp_mv) |
| Code 7 divider ratio | 7.99 to 8.01 | 7.99999 | 7.99991 | 8.00000 | signoff run (tran.ratio) |
| Supply power (mW) | at most 12 at tt | 5.44 | 4.03 | 7.05 | signoff run (tran.power_mw) |
| Drift from -20 C to 85 C at code 7 (%) | at most 2 (stretch) | 0.16 | 0.15 | 0.22 | signoff run (drift.drift_pct) |

Every figure in the table is from the schematic and was made by one whole
`signoff run signoff/tultank.toml` of the circuit as committed with this table, run by
`.ci/run` on a clean clone; the last column names the bench and the figure that it
printed. The circuit is still the first cut with its open-loop head. Its amplitude now
misses the 400 mV row at every corner once the sensor range and TEST mode are counted,
and its varactors pass 1.6 V at the fast corner; both stand in `signoff/pending`, and
closing them needs the amplitude loop and a bank with a smaller off share, which are not
built yet. The smallest amplitudes are in TEST mode at SCODE 0 (274 mV at slow, 373 mV at
tt) and at 200 fF (299 mV at slow, code 0). The model's agreement and phase noise, the amplitude loop's stability and every
figure of the test-mode sequencer are not measured yet; they also stand in
`signoff/pending`.

The bank bench runs 26 transients of 55 ns a corner: codes 0 to 15 at 100 fF, codes 0, 7,
8 and 15 at 0 fF and 200 fF, and TEST mode at SCODE 0 and 15. Its amplitude, varactor and
divider-ratio figures take the worst of all 26; the varactor figure is the largest of gate
to channel, gate to bulk and channel to bulk. Every bench but tran runs at a 4 ps maximum
step, which reads the frequency 0.1% low against 2 ps (doc/step_study.rst), and the
frequency extractor refuses a window whose period or envelope still drifts.

At the slow corner, code 15, the bank and start-up benches reach their operating point
only by ngspice's transient fallback, which `signoff run` notes. The cause is numerical,
in the r3_cmc rhigh strings of the bank; `doc/failures.rst` gives the run that shows that
no node floats.

In that run the head-current figure read 3.25 ns at tt and 4.80 ns at slow, because the
extractor took the last sample of the CT current as its final value, and that current
carries the tank's second harmonic. It now takes the mean of the last 4 ns; the table gives
the figures that it computes from the same run's waveforms.

The whole `.ci/run` took 28 minutes on 8 cores, of which the benches at every corner
took 24 minutes and the planted fault about 4. The bank sets the length: 26 runs of 55 ns
a corner, about a minute each with every core busy.

## Set-up

The kit, ngspice and `signoff` come with the machine (`PDK_ROOT` names the kit). Every
make target builds the project's own Python environment in build/venv from
`requirements.txt` on first use, so a fresh clone needs nothing else.

```
make tran CORNER=tt CODE=7 CSENS=100f   # the whole circuit: frequency, amplitude, supply current
make test                               # extractor tests, then signoff run, then the pending list
```

## Commands

| Command | What it does |
|---|---|
| `make tran CORNER=slow CODE=7 CSENS=100f` | Whole circuit at one code and sensor: frequency, amplitude, divider ratio, current and power |
| `make bank CORNER=tt` | Codes 0 to 15 from their own operating points, the sensor range at codes 0, 7, 8 and 15, and TEST mode at SCODE 0 and 15: frequencies, step DNL, amplitude, varactor voltage, divider ratio and DIVOUT's highest frequency |
| `make sense`, `make startup`, `make drift` | One bench at `CORNER` |
| `make step78` | Codes 0, 7, 8 and 15 of one mismatch draw at tt |
| `make pytest` | Tests of the frequency extractor |
| `make cases` | Rewrites the extractor's test waveforms in `tests/cases` |
| `make test` | The CI command: extractor tests, then `signoff run`, then the pending list |

## Sign-off

`signoff` is a tool the project needs: `signoff run signoff/tultank.toml` simulates every
bench at every corner and holds each figure to the specification's limits and to the
project's own rows. It also plants the fault in tests/faults (the sensor switch drawn at
15 um instead of 120 um) in a copy and requires the sensor-shift row to catch it. Only a last
line of SIGNOFF PASS is signed off. While anything stands
in `signoff/pending` the verdict is at best SIGNOFF OPEN, which is not a sign-off.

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
| `benches/` | ngspice decks, one a bench, and `parts.inc` with the bench inductor, electrode, reference current, logic drivers and DIVOUT load |
| `tultank/` | `freq.py`, the frequency extractor that turns the decks' waveforms into figures |
| `signoff/` | The sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | Extractor tests; `tests/cases` holds the waveforms they read and their generator, `tests/faults` the planted fault |
| `doc/` | Design review, design failures, the time-step study and the sequencer's rules |
