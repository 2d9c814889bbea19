# tultank

tultank is a 2.5 GHz LC capacitance-to-frequency front end, delivered as hard IP on IHP
SG13G2 for a microfluidic dielectric sensor chip. An NMOS cross-coupled pair, fed from a
PMOS current-source head at the centre tap of an off-chip 2 nH inductor, oscillates with
the electrode, a 16-code switched-varactor coarse bank and its own parasitics. The coarse
code centres any electrode baseline. A CML divide-by-8 and a CML-to-CMOS buffer deliver
DIVOUT at f/8 for counting. In self-test, TEST swaps the electrode for an on-chip 300 fF
reference and the bank takes its code from SCODE.

Each bank unit is a cap_cmim, an sg13_lv_nmos inversion varactor and a second cap_cmim
across the tank. Complementary inverters put plus or minus VDD across the varactor through
rhigh. Bits of 1, 2, 4 and 8 identical unit cells, with bias strings of 8, 4, 2 and 1 unit
resistors, give every bit the same Q, so the capacitance steps stay uniform.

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
kit's corner models by `signoff sim signoff/tultank.toml BENCH --corner CORNER`. Corners:
tt (1.2 V, 27 C, 50 uA), slow (ss, 1.08 V, -20 C, 45 uA, worst-case R and C) and fast (ff,
1.32 V, 85 C, 55 uA, best-case R and C). A figure in bold misses its limit.

| Figure | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Code 0, 100 fF sensor (GHz) | at least 2.60 | 3.108 | SLOW_F0 | FAST_F0 | bank |
| Code 15, 100 fF sensor (GHz) | at most 2.40 | 2.188 | SLOW_F15 | FAST_F15 | bank |
| Worst step DNL (LSB) | at most 0.5 | 0.102 | SLOW_DNL | FAST_DNL | bank |
| Smallest amplitude (mV, differential peak) | at least 400 | 428 | **SLOW_AMP** | FAST_AMP | bank |
| Largest varactor voltage (V) | at most 1.6 | 1.527 | SLOW_VAR | **FAST_VAR** | bank |
| Divider ratio, worst of 17 runs | 7.99 to 8.01 | 7.9996 | SLOW_RATIO | FAST_RATIO | bank |
| Shift for 100 fF at code 7 (MHz) | at least 45 | 58.0 | 54.9 | 60.8 | sense |
| Enable to 90% amplitude (ns) | at most 50 | 23.3 | 41.7 | 15.7 | startup |
| Code 7 frequency (GHz) | 2.40 to 2.60 at tt | 2.535 | 2.470 | 2.606 | tran |
| Code 7 amplitude (mV) | | 433 | 323 | 514 | tran |
| Supply power (mW) | at most 12 at tt | 5.42 | 4.01 | 7.05 | tran |
| Drift from -20 C to 85 C at code 7 (%) | at most 2 (stretch) | 0.17 | 0.27 | 0.22 | drift |

The step DNL under mismatch (step78, 20 samples at tt), the model's agreement and phase
noise, and every figure of the test-mode sequencer are not measured yet; they stand in
`signoff/pending` with the reason.

## Set-up

The kit, ngspice and `signoff` come with the machine (`PDK_ROOT` names the kit). Python
packages are in `requirements.txt`.

```
make tran CORNER=tt CODE=7 CSENS=100f   # the whole circuit: frequency, amplitude, supply current
make test                               # extractor tests, then signoff run, then the pending list
```

## Commands

| Command | What it does |
|---|---|
| `make tran CORNER=slow CODE=7 CSENS=100f` | Whole circuit at one code and sensor: frequency, amplitude, divider ratio, current and power |
| `make bank CORNER=tt` | Codes 0 to 15 from their own operating points, plus code 0 with no sensor: frequencies, step DNL, amplitude, varactor voltage and divider ratio |
| `make sense`, `make startup`, `make drift` | One bench at `CORNER` |
| `make step78` | Codes 0, 7, 8 and 15 of one mismatch draw at tt |
| `make pytest` | Tests of the frequency extractor |
| `make cases` | Rewrites the extractor's test waveforms in `tests/cases` |
| `make test` | The CI command |

## Sign-off

`signoff` is a tool the project needs: `signoff run signoff/tultank.toml` simulates every
bench at every corner and holds each figure to the specification's limits and to the
project's own rows. Only a last line of SIGNOFF PASS is signed off. While anything stands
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
| EN | input | steers the head current into CT and enables the divider and buffer; the head and mirror stay on |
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
| `tests/` | Extractor tests; `tests/cases` holds the waveforms they read and their generator |
| `doc/` | Design review, design failures and the sequencer's rules |
