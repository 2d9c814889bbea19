Crossings of the rated ranges
=============================

The locked corners hold process, supply, temperature and IREF together (slow: ss, 1.08 V,
-20 C, 45 uA, worst-case passives; fast: ff, 1.32 V, 85 C, 55 uA, best-case passives).
We also run the crossings where the amplitude window or the varactors' safe operating
area is tightest. They are in `benches/crossings.toml`, run by `make -j4 crossings`
outside CI, each with the crossing bench: codes 0 and 15 at 0 fF and 200 fF, code 7 at
100 fF and 200 fF, and TEST mode at SCODE 0 and 15 with 200 fF, each from EN low to a
70 ns end, on the extracted core with the amplitude loop. The varactor figure covers
start-up as well as the settled window. At ss, 1.32 V, -20 C with 55 uA the extracted
core's rhigh string nodes leave the operating point singular, while the schematic
converges, so that crossing takes a nodeset from the schematic's operating point there
(EN low, code 0, 0 fF), a hint that the solution is free to leave.

Results
-------

Each row is one `signoff sim benches/crossings.toml crossing --corner NAME` of commit
bc330e8 (extracted core, the other blocks as schematics). The limits are those of the
specification's rows and of the project's varactor row (1.6 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Amplitude, lowest and highest (mV)
     - Varactor peak (V)
     - Code 0, 0 fF (GHz)
     - Code 15, 200 fF (GHz)
     - Shift (MHz)
     - t90 (ns)
     - Divider ratio
   * - ss, 1.08 V, 85 C, 45 uA, worst passives
     - 460 to 477
     - 1.271
     - 2.907
     - 2.130
     - 50.4
     - 31.4
     - 7.9999 to 7.9999
   * - ss, 1.32 V, -20 C, 55 uA, worst passives
     - 587 to 602
     - 1.566
     - 2.926
     - 2.131
     - 51.0
     - 18.1
     - 7.9999 to 8.0000
   * - ff, 1.08 V, 85 C, 45 uA, best passives
     - 457 to 478
     - 1.270
     - 3.018
     - 2.287
     - 59.0
     - 16.8
     - 8.0000 to 8.0000
   * - ff, 1.32 V, -20 C, 55 uA, best passives
     - 592 to 607
     - 1.564
     - 3.038
     - 2.289
     - 59.4
     - 8.7
     - 7.9999 to 8.0000
   * - tt, 1.32 V, 27 C, 55 uA
     - 584 to 602
     - 1.569
     - 2.978
     - 2.205
     - 55.0
     - 12.5
     - 8.0000 to 8.0000
   * - ss, 1.32 V, 27 C, 55 uA
     - 587 to 603
     - 1.555
     - 2.972
     - 2.207
     - 54.9
     - 12.8
     - 8.0000 to 8.0000
   * - ff, 1.32 V, 27 C, 55 uA
     - 583 to 603
     - 1.579
     - 2.983
     - 2.203
     - 55.0
     - 12.0
     - 8.0000 to 8.0000
   * - ss, 1.08 V, -20 C, 45 uA, best passives
     - 476 to 489
     - 1.242
     - 3.012
     - 2.293
     - 58.5
     - 15.5
     - 8.0000 to 8.0000
   * - ff, 1.32 V, 85 C, 55 uA, worst passives
     - 572 to 598
     - 1.592
     - 2.935
     - 2.126
     - 51.2
     - 16.8
     - 7.9999 to 8.0000

Every crossing holds the 400 mV floor, the 1.6 V varactor limit, the 45 MHz shift and the
50 ns start-up, and the divider ratio stays within 7.9999 and 8.0000. The varactor limit
is closest at 1.32 V with worst-case passives (1.592 V, ff, 85 C), where the larger MIM
share and the loop's set point, which scales with VDD, add up. DIVOUT is highest at ff,
1.32 V, -20 C, code 0, 0 fF: 379.7 MHz. The frequencies are corrected for the trapezoidal
step (time-step study).

Mode changes at the hot crossings
---------------------------------

The TEST exit and EN benches also ran where the off switches leak most.

.. list-table::
   :header-rows: 1

   * - Crossing and bench
     - Lowest amplitude after the edge (mV)
     - DIVOUT periods (tank periods)
     - Reference channel, lowest (V)
     - Varactor peak (V)
   * - ff, 1.08 V, 85 C, 45 uA, best passives, testexit
     - 457
     - 7.68 to 8.14
     - -0.142
     - 1.256
   * - ff, 1.32 V, 85 C, 55 uA, worst passives, testexit
     - 570
     - 7.82 to 8.27
     - -0.119
     - 1.551

`signoff sim benches/crossings.toml testexit --corner NAME` made both. At ff, 1.32 V,
85 C with worst-case passives the enable bench (5 ns of EN low, code 0, 0 fF) gave a
restart peak of 1.092 times the settled amplitude and 1.592 V on a varactor pair
(`signoff sim benches/crossings.toml enable --corner ff_passives_worst`).
