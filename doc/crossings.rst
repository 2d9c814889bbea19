Crossings of the rated ranges
=============================

The locked corners hold process, supply, temperature and IREF together (slow: ss, 1.08 V,
-20 C, 45 uA, worst-case passives; fast: ff, 1.32 V, 85 C, 55 uA, best-case passives).
We also run the crossings where the amplitude window or the varactors' safe operating
area is tightest. They are in `benches/crossings.toml`, run by `make -j4 crossings`
outside CI, each with the crossing bench: codes 0 and 15 at 0 fF and 200 fF, code 7 at
100 fF and 200 fF, and TEST mode at SCODE 0 and 15 with 200 fF, each from EN low to a
70 ns end, on the extracted core with the amplitude loop. The varactor figure covers
start-up as well as the settled window.

Results
-------

Each row is one `signoff sim benches/crossings.toml crossing --corner NAME` of the
circuit as committed with this note (extracted core). The limits are those of the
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
   * - ss, 1.08 V, 85 C, 45 uA, worst passives
     - 453 to 474
     - 1.294
     - 2.907
     - 2.130
     - 50.3
     - 27.7
   * - ff, 1.08 V, 85 C, 45 uA, best passives
     - 458 to 479
     - 1.291
     - 3.017
     - 2.287
     - 59.0
     - 14.7
   * - ff, 1.32 V, -20 C, 55 uA, best passives
     - 593 to 609
     - 1.564
     - 3.036
     - 2.288
     - 59.4
     - 8.4
   * - tt, 1.32 V, 27 C, 55 uA
     - 584 to 603
     - 1.568
     - 2.977
     - 2.205
     - 54.9
     - 12.0
   * - ss, 1.32 V, 27 C, 55 uA
     - 587 to 604
     - 1.555
     - 2.971
     - 2.207
     - 54.8
     - 12.2
   * - ff, 1.32 V, 27 C, 55 uA
     - 583 to 603
     - 1.579
     - 2.982
     - 2.202
     - 55.0
     - 11.6
   * - ss, 1.08 V, -20 C, 45 uA, best passives
     - 477 to 489
     - 1.253
     - 3.011
     - 2.293
     - 58.4
     - 14.0
   * - ff, 1.32 V, 85 C, 55 uA, worst passives
     - 570 to 594
     - 1.592
     - 2.934
     - 2.125
     - 51.2
     - 15.8

Every crossing that ran holds the 400 mV floor, the 1.6 V varactor limit, the 45 MHz
shift and the 50 ns start-up, and the divider ratio stays within 7.9999 and 8.0000.
The varactor limit is closest at 1.32 V with worst-case passives (1.592 V, ff, 85 C),
where the larger MIM share and the loop's set point, which scales with VDD, add up.
DIVOUT is highest at ff, 1.32 V, -20 C, code 0, 0 fF: 379.5 MHz.

Not measured
------------

At ss, 1.32 V, -20 C with 55 uA, ngspice found no operating point for codes 0 and 7
(singular matrix at nodes of the drawn core's rhigh strings, where the r3_cmc model warns
that its voltage passes vmax), and neither gmin stepping, source stepping, the transient
start nor a 1e12 ohm shunt on every node helped. Codes 15 and TEST mode ran at that
crossing. It stays open in `signoff/pending`.
