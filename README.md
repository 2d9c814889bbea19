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

RESULTS_TABLE

## Set-up

The kit, ngspice, Magic, netgen and `signoff` come with the machine (`PDK_ROOT` names
the kit). Every make target builds the project's own Python environment in build/venv
from `requirements.txt` on first use (numpy, pytest and klayout with psutil for the
kit's PCells), and every bench first draws the core and extracts it, so a fresh clone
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
| `make -j4 crossings` | The crossing bench at the nine crossings of the rated ranges in `benches/crossings.toml` (not run by CI) |
| `make layout` | Draws the core (build/layout/tultank_core.gds) and writes the project's netlist of its extraction |
| `make rules` | The project's own measurement of the kit's LU.b and wide-metal spacing rules on the drawn core |
| `make picture` | Rewrites `doc/core_layout.png` from the drawn core |
| `make pytest` | Tests of the frequency extractor, the loop figures, the rule measurement and the netlist repair |
| `make cases` | Rewrites the extractor's test waveforms in `tests/cases` |
| `make test` | The CI command: tests, rule measurement, `signoff run` of the core and of tultank, then the pending list |

## Sign-off

`signoff` is a tool the project needs. `signoff run signoff/core.toml` checks the drawn
core: the kit's DRC deck, LVS against `spice/tultank_core.sp`, the extraction, and the
core's own rows, and it plants the layout fault in tests/faults (each pair transistor's
gate routed to its own drain) and requires LVS to catch it. `signoff run
signoff/tultank.toml` simulates every bench at every corner on the extracted core and
holds each figure to the specification's limits and to the project's own rows, and
plants the circuit fault (the sensor switch drawn at 15 um instead of 120 um), which the
sensor-shift row must catch. Only a last line of SIGNOFF PASS is signed off. While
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
| `benches/` | ngspice decks, one a bench, `parts.inc` with the bench inductor, electrode, reference current, logic drivers and DIVOUT load, `core.sp` for the core alone, and `crossings.toml` with the crossing corners |
| `tultank/` | `freq.py`, the frequency extractor that turns the decks' waveforms into figures; `layout.py`, which draws the core; `extracted.py`, which turns Magic's netlist of it into the one the benches simulate; `rules.py`, the kit-rule measurement |
| `signoff/` | The sign-off configurations of tultank and of the drawn core, the copy of the locked limits and the pending list |
| `tests/` | Tests; `tests/cases` holds the waveforms they read and the generators of those and of the small test layouts, `tests/faults` the planted faults |
| `doc/` | Design review, design failures, the time-step study, the crossing record, the sequencer's rules and the layout picture with its generator |
