Crossings of the rated ranges
=============================

The locked corners hold process, supply, temperature and IREF together (slow: ss, 1.08 V,
-20 C, 45 uA, worst-case passives; fast: ff, 1.32 V, 85 C, 55 uA, best-case passives).
We also run the crossings where the amplitude window or the varactors' safe operating
area is tightest. They are in `benches/crossings.toml`, run by `make -j4 crossings`
outside CI, each with the crossing bench: codes 0 and 15 at 0 fF and 200 fF, code 7 at
100 fF and 200 fF, and TEST mode at SCODE 0 and 15 with 200 fF, each from EN low to a
70 ns end, on the extracted blocks with the amplitude loop. The varactor figure covers
start-up as well as the settled window. At ss, 1.32 V, -20 C with 55 uA the extracted
core's rhigh string nodes leave the operating point singular, while the schematic
converges, so that crossing takes a nodeset from the schematic's operating point there
(EN low, code 0, 0 fF), a hint that the solution is free to leave.

Results
-------

Each row is one `signoff sim benches/crossings.toml crossing --corner NAME` of commit
394c1ab (the core, the sense block and the divider extracted, the head, amplitude loop
and bias as schematics). The limits are those of the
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
     - 460 to 476
     - 1.270
     - 2.896
     - 2.125
     - 50.0
     - 31.4
     - 7.9999 to 7.9999
   * - ss, 1.32 V, -20 C, 55 uA, worst passives
     - 587 to 602
     - 1.565
     - 2.914
     - 2.126
     - 50.7
     - 18.1
     - 7.9999 to 8.0000
   * - ff, 1.08 V, 85 C, 45 uA, best passives
     - 457 to 478
     - 1.270
     - 3.005
     - 2.281
     - 58.5
     - 16.8
     - 7.9999 to 8.0000
   * - ff, 1.32 V, -20 C, 55 uA, best passives
     - 592 to 607
     - 1.564
     - 3.024
     - 2.283
     - 58.9
     - 8.8
     - 8.0000 to 8.0000
   * - tt, 1.32 V, 27 C, 55 uA
     - 584 to 602
     - 1.568
     - 2.965
     - 2.200
     - 54.6
     - 12.6
     - 8.0000 to 8.0000
   * - ss, 1.32 V, 27 C, 55 uA
     - 587 to 603
     - 1.554
     - 2.959
     - 2.202
     - 54.4
     - 12.9
     - 8.0000 to 8.0000
   * - ff, 1.32 V, 27 C, 55 uA
     - 583 to 602
     - 1.578
     - 2.970
     - 2.197
     - 54.6
     - 12.0
     - 8.0000 to 8.0000
   * - ss, 1.08 V, -20 C, 45 uA, best passives
     - 476 to 488
     - 1.242
     - 2.998
     - 2.287
     - 57.9
     - 15.6
     - 8.0000 to 8.0000
   * - ff, 1.32 V, 85 C, 55 uA, worst passives
     - 571 to 597
     - 1.591
     - 2.923
     - 2.121
     - 50.9
     - 16.8
     - 7.9999 to 8.0000

Every crossing holds the 400 mV floor, the 1.6 V varactor limit, the 45 MHz shift and the
50 ns start-up, and the divider ratio stays within 7.9999 and 8.0000. The varactor limit
is closest at 1.32 V with worst-case passives (1.591 V, ff, 85 C), where the larger MIM
share and the loop's set point, which scales with VDD, add up. DIVOUT is highest at ff,
1.32 V, -20 C, code 0, 0 fF: 378.0 MHz. The drawn divider's own bench divides up to
7.54 GHz at that crossing, with the tank's smallest amplitude there (592 mV), 2.48 times
its highest tank frequency (`signoff sim` of the divider bench with that corner added,
outside CI). The frequencies are corrected for the trapezoidal
step (time-step study).

Mode changes at the hot crossings
---------------------------------

The TEST exit and EN benches also ran where the off switches leak most, on commit
bc330e8, with the core alone drawn.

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
