Frequency model
===============

The model (``tultank/model.py``) gives the tank frequency from the coarse code and the
sensor capacitance. The tank oscillates where the susceptance across TANKP and TANKN is
zero, so the model solves

    Im( Y_L + n Y_on + (15 - n) Y_off + Y_electrode + Y_sense + Y_loads + Y_core(v) ) = 0

for w, with n the number of units that the code turns on and every term taken at w:

- Y_L is the bench inductor, 2 nH in series with 3.14 ohm (Q 10 at 2.5 GHz). Its loss
  alone lowers the frequency by about 0.5%.
- Y_on and Y_off are one bank unit, on and off, each as a series RC, so that its
  parallel capacitance is C Q^2 / (1 + Q^2) with Q = 1 / (w R C). This is equation 5 of
  "A 0.5 V 0.18 um CMOS LC-VCO with a novel switched varactor technique" (section 3).
- Y_electrode is the electrode, 200 fF plus the sensor, in series with its own 10 ohm and
  with the sensor path's resistance and coupling capacitance.
- Y_sense is the rest of the sense block (reference path, switch and bias parasitics).
- Y_loads is the amplitude loop's detector, the divider's input and the top level's wire
  load estimates, each measured at its own pins.
- Y_core(v) is the drawn core's fixed part: the pair at its loop amplitude and at the tank
  common mode v, the extracted parasitics of the off bank and the core's wiring.

Every term comes from a block bench at the corner. No term is fitted to a whole-circuit
run, so code 0 is a prediction like every other code.

Operating point
---------------

The amplitude loop holds the differential peak at its set point, 0.45 VDD, by moving the
head current. The head current sets the tank's common mode, and with it the pair's
negative conductance. In steady state the pair's conductance cancels the rest of the
tank's loss, so the model takes the level v at which

    Re( Y_core(v) ) = -Re( everything else )

The core bench gives Y_core at 0.42 and 0.56 V, and the model interpolates between
them. The model stops if the balance lies more than 0.1 V outside that span.

Each block is driven at both ends of the band (2.2 and 2.9 GHz, against 2.17 to 2.94 GHz
for codes 0 to 15 at every corner with 100 fF), and its capacitance and conductance are
interpolated linearly to the frequency being tried. The root search stays within 0.4 GHz
of the band, which covers 0 fF at fast, code 0 (3.03 GHz). At tt the model's code 0 moves
by less than 0.001% between blocks read at 2.5 GHz and blocks read at the operating
frequency, so the band matters more to the units' loss than to the frequency.

The frequency, the level and the blocks at that frequency are solved together, and none
of them is read from a whole-circuit run. The whole-circuit runs print their own common
mode beside the model's level as a check (0.437 against 0.432 V at tt, code 0).

Parameters
----------

The benches are plain ngspice decks in ``benches/model``. Each drives its block with a
differential sine of the loop's amplitude at the bench frequency and takes the
fundamental of the current over the last 8 cycles. A small-signal AC run at the bias
point would miss the off varactor's and the pair's large-signal capacitance.

.. list-table:: Block benches, each at 2.2 and 2.9 GHz
   :header-rows: 1

   * - Deck
     - Block
     - Gives
   * - ``core.sp``
     - tultank_core, extracted, at code 0 at both levels and at code 15, with the pair's
       schematic beside it
     - Y_core(v) as code 0 less 15 off units, and the drawn step per unit as Y_on
   * - ``unit.sp``
     - tultank_varunit, one on and one off, with bit 0's bias strings
     - Y_off, and the schematic unit's own step for comparison
   * - ``sense.sp``
     - tultank_sense with the bench electrode at 100 fF, normal and TEST
     - the sensor path's series resistance and coupling, Y_sense in both modes
   * - ``loads.sp``
     - the top level tultank with the core and sense block taken out, a probe in each
       block's tank and CT pins
     - Y_loads by block, and each block's admittance at CT
   * - ``mismatch.sp``
     - 16 instances of tultank_varunit, mismatch models, seed 1, at 2.5 GHz
     - the spread of the unit step

``loads.sp`` takes its top level from the netlists at run time, so a block added to
tultank that loads the tank without a probe stops the model. The head and the amplitude
loop's common-mode copy load CT alone. CT sits at the differential virtual ground and
carries no fundamental current, so these loads do not enter the equation above. The
bench reads them at twice the frequency and prints them (``ct_head_ff`` 313 fF,
``ct_amplitude_ff`` 80 fF and ``ct_wiring_ff`` 100 fF at tt).

Note that the step comes from the drawn core and not from the unit's schematic. The
extraction puts about 33 fF between each varactor's gate and channel wiring, and the
drawn step is 3.6% smaller than the schematic unit's (64.73 against 67.16 fF at tt). The
off units' extra capacitance does not depend on the code and lands in Y_core.

.. list-table:: The fixed part at code 0, tt, from ``signoff sim signoff/tultank.toml model --corner tt``
   :header-rows: 1

   * - Part
     - Capacitance (fF)
   * - Pair (its schematic, at the model's level)
     - 127.9
   * - Rest of the drawn core (off bank parasitics, wiring)
     - 80.0
   * - Sense block, normal mode, less its series path
     - 69.6
   * - Top-level wire load estimates
     - 20.0
   * - Divider input
     - 13.3
   * - Amplitude detector
     - 8.0
   * - Total
     - 318.8

The model takes its parameters at every run and writes no cache. The command bench and
the command line run their own block benches at the corner they are given. At tt the
block benches take 66 s of CPU.

Agreement with the transistors
------------------------------

The command bench ``model`` in ``signoff/tultank.toml`` runs the block benches, then the
whole circuit at codes 0 to 15 with 100 fF, each from its own operating point, on the
extracted core. A 10 mA kick of 90 ps starts each run near the loop's set point. The
whole-circuit deck (``whole.sp``) runs 26 ns at a 16 ps trapezoidal step and is read over
its last 20 periods. The extractor refuses a window whose period or envelope drifts
between its halves, and the slowest case (slow, code 15) passes from 22 ns. The printout
of the command line takes the step and the length from that deck.

``err_pct`` is the largest of abs(model - transistors) / transistors over the 16 codes,
with the transistor frequency corrected for the time step. Each trapezoidal step turns an
LC's phase by 2 atan(w h / 2) instead of w h, so a run reads low by about (w h)^2 / 12.
The model solves that relation for each run over the steps it actually took. The time
step study (section "Trapezoidal integration") found this square law over 4, 6 and 8 ps.
The error is not quite the same at every code, because it grows with the frequency as
well: at tt the correction is 0.175% at code 0 and 0.106% at code 15. As a check, codes
0 and 15 at tt were run at 4 ps and 8 ps (30 ns runs, one each). The raw readings differ
by 0.132% and 0.080%, and the corrected ones agree within 0.001% (2.88522 against
2.88520 GHz, 2.24604 against 2.24603 GHz). The bench also prints the error against the
uncorrected reading (``err_uncorrected_pct``). The table below comes from runs at 8 ps.
At 16 ps, where the correction is about four times larger, the slow corner gave err_pct
0.421% against 0.414% at 8 ps, for 214 CPU-s of the bench against 326 s
(``signoff sim signoff/tultank.toml model --corner slow``, with every block as now
committed), so the deck now runs at 16 ps.

.. list-table:: Agreement and the figures behind it, extracted core, ``signoff sim signoff/tultank.toml model --corner CORNER --out build/signoff/model_CORNER``
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - err_pct (%), worst of codes 0 to 15
     - 0.414
     - 0.414
     - 0.391
   * - Code with the worst error, and its signed error (%)
     - 0, -0.414
     - 0, -0.414
     - 0, -0.391
   * - Signed error at code 15 (%)
     - -0.322
     - -0.316
     - -0.307
   * - Worst error against the uncorrected reading (%)
     - 0.240
     - 0.246
     - 0.209
   * - Code 0, transistors corrected and model (GHz)
     - 2.88536, 2.87341
     - 2.83067, 2.81896
     - 2.94316, 2.93166
   * - Code 15, transistors corrected and model (GHz)
     - 2.24607, 2.23882
     - 2.16829, 2.16145
     - 2.33267, 2.32549
   * - Step correction, codes 0 and 15 (%)
     - 0.175, 0.106
     - 0.168, 0.099
     - 0.182, 0.114
   * - Model level and run common mode, code 0 (V)
     - 0.432, 0.436
     - 0.497, 0.513
     - 0.391, 0.385
   * - Fixed part at code 0 (fF)
     - 318.8
     - 321.0
     - 318.3
   * - Unit step, drawn core (fF)
     - 64.73
     - 72.70
     - 56.68
   * - Unit step sigma, 16 units (fF)
     - 0.070
     - 0.077
     - 0.062
   * - Sensor path resistance (ohm)
     - 7.56
     - 10.18
     - 7.07
   * - Model shift at code 7, 100 to 200 fF (MHz)
     - 55.4
     - 51.1
     - 59.9
   * - pn_1m_dbc (dBc/Hz), estimate
     - -118.4
     - -118.4
     - -117.9
   * - Tank Q and parallel resistance (ohm), code 7
     - 7.79, 266
     - 7.69, 254
     - 7.70, 274
   * - Head current at the operating point (mA)
     - 2.51
     - 2.31
     - 2.89
   * - Noise factor (total over the tank's own noise)
     - 3.64
     - 3.56
     - 3.77
   * - CPU of the bench (s), its ngspice runs
     - 353
     - 316
     - 336

The slow and fast runs used the netlists of spice/ as committed, apart from comment
edits. The tt run used the amplitude loop with its EN reset and the bias block as edited
at that time (``git diff --stat spice/``: tultank_amplitude.sp and tultank_bias.sp).

The model reads low at every code and corner, by about 0.4% at code 0 and 0.31% at code
15. A run of the whole circuit at tt, code 0, with a zero-volt probe in every tank pin of
every block, shows where. The detector, the divider and the wiring carry what their
benches say (8.0, 13.3 and 20.0 fF), and the core carries 1117 fF against 1126 fF on its
bench, once the 8 ps step is allowed for. The core bench holds the tank's common mode
still, while in the oscillator it carries a 9.6 mV ripple at twice the frequency and a
12.9 mV component at the frequency itself, because the sense block loads TANKP alone.
The core bench driven with those two components added at both tank nodes (2 ps, tt,
2.880 GHz, 0.437 V) reads 1118.3 fF against 1126.5 fF without them, so they account for
the core's share of the offset. The core bench does not change over a 30 ns run, so the
offset is not a bias string still settling. Both components are set by CT's loads, the
inductor's common-mode path and the sense block's single-ended load, which the model reads
but does not yet use. A common-mode term in the model would remove most of the offset.

Phase-noise estimate
--------------------

ngspice has no periodic noise analysis, so ``pn_1m_dbc`` is an estimate. We use
Leeson's form with the tank's own noise and the active devices' noise currents:

    L(1 MHz) = S_i R^2 (f0 / (2 Q 1 MHz))^2 / A^2

- R and Q are the tank's differential parallel resistance and loaded Q at code 7 from
  the model, with every block but the pair (inductor, bank, sensor path, sense block,
  detector, divider and the core's off-bank parasitics).
- A is the differential peak of the whole-circuit run at code 7.
- S_i is 4kT/R plus the noise current of the active devices. ``noise.sp`` holds the tank
  nodes and CT at their DC levels through 1 nF and runs ``.noise`` at f0 for the
  differential current (each node's short-circuit current, halved and subtracted) and at
  2 f0 for CT. The devices counted are the MOS devices of the core (the pair and the bit
  drivers), the head and the amplitude loop. The varactors are left out, because their
  loss is already in R.
- The head's noise near 2 f0 enters through the switching pair. A square wave of half the
  head current on each side has a fundamental of 2/pi, so it counts as 1/pi^2 of the CT
  noise density.

At DC the detector sees no swing, so the loop's integrator would sit at its limit and
the head would carry 7.8 mA instead of about 2.5 mA (tt). The bench therefore holds the
integrator node at its mean over the last 10 ns of the code-7 run. The pair is then
balanced at the head's own current, which overstates its noise, since in operation it
spends most of the cycle switched. The estimate is pessimistic for that reason.

The poly resistors do make noise in ``.noise``: the bench checks one rhigh and one rppd
resistor against 4kTR at every run and stops if either is off by more than 25%. Both
read within 0.2% of 4kTR at tt. The solver must be ngspice's default (Sparse), because
KLU breaks ``.noise``.

Unit mismatch
-------------

``mismatch.sp`` uses the kit's mismatch sections with seed 1. Every unit is its own
instance, and each keeps its draw across the reset between the on and off runs, so its
step is the difference of its own two admittances. The spread of a code's frequency is
taken with its on units independent. At tt the unit step's sigma is 0.070 fF (0.1% of
the step), which is 0.12 MHz at code 7.

TEST mode
---------

``tultank/model_test_mode.json`` holds the model's frequencies under TEST (the 300 fF
reference in, the electrode out) for SCODE 0 to 15 at tt, slow and fast, with the unit
step, for the sequencer's testbench. It is generated by ``make test-table``. The TEST-mode
terms use the sense bench's TEST run in place of the electrode and Y_sense, and the level
is balanced against TEST mode's own loss. Against the table that took its fixed part
from a whole-circuit run, the frequencies moved by -0.12 to -0.24%, and ``make testmode``
still passes (0 failures, 336 steps). The TEST-mode table was not checked against
transistor runs.

Records
-------

These records are too long for CI and come from the model alone. ``make model-records``
writes them to ``build/model/records.rst``.

Made by ``python -m tultank.model --records`` on the extracted core (build/layout/tultank_core.spice), with spice/ as in the tt run above.

.. list-table:: Worst step DNL (LSB) against the sensor, and the 7-to-8 step's one-sigma spread from unit mismatch
   :header-rows: 1

   * - Corner
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
     - Sigma, 7 to 8
   * - tt
     - +0.0044
     - +0.0043
     - +0.0042
     - +0.0040
     - +0.0039
     - 0.0042
   * - slow
     - +0.0050
     - +0.0049
     - +0.0047
     - +0.0046
     - +0.0043
     - 0.0041
   * - fast
     - +0.0037
     - +0.0036
     - +0.0035
     - +0.0033
     - +0.0032
     - 0.0042

.. list-table:: Frequency (GHz) against code and sensor, tt
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 2.9650
     - 2.9177
     - 2.8734
     - 2.8319
     - 2.7928
   * - 1
     - 2.8996
     - 2.8552
     - 2.8136
     - 2.7745
     - 2.7377
   * - 2
     - 2.8382
     - 2.7965
     - 2.7573
     - 2.7204
     - 2.6857
   * - 3
     - 2.7805
     - 2.7413
     - 2.7043
     - 2.6694
     - 2.6365
   * - 4
     - 2.7262
     - 2.6891
     - 2.6542
     - 2.6211
     - 2.5899
   * - 5
     - 2.6749
     - 2.6398
     - 2.6067
     - 2.5753
     - 2.5456
   * - 6
     - 2.6264
     - 2.5931
     - 2.5617
     - 2.5318
     - 2.5036
   * - 7
     - 2.5804
     - 2.5488
     - 2.5189
     - 2.4905
     - 2.4635
   * - 8
     - 2.5367
     - 2.5066
     - 2.4781
     - 2.4510
     - 2.4253
   * - 9
     - 2.4951
     - 2.4665
     - 2.4393
     - 2.4134
     - 2.3887
   * - 10
     - 2.4555
     - 2.4282
     - 2.4022
     - 2.3774
     - 2.3538
   * - 11
     - 2.4177
     - 2.3916
     - 2.3667
     - 2.3430
     - 2.3203
   * - 12
     - 2.3816
     - 2.3565
     - 2.3327
     - 2.3100
     - 2.2883
   * - 13
     - 2.3470
     - 2.3230
     - 2.3001
     - 2.2783
     - 2.2574
   * - 14
     - 2.3138
     - 2.2908
     - 2.2689
     - 2.2479
     - 2.2278
   * - 15
     - 2.2820
     - 2.2599
     - 2.2388
     - 2.2186
     - 2.1993

.. list-table:: Frequency (GHz) against code and sensor, slow
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 2.9055
     - 2.8609
     - 2.8190
     - 2.7796
     - 2.7427
   * - 1
     - 2.8364
     - 2.7948
     - 2.7556
     - 2.7188
     - 2.6841
   * - 2
     - 2.7720
     - 2.7330
     - 2.6963
     - 2.6617
     - 2.6291
   * - 3
     - 2.7117
     - 2.6751
     - 2.6406
     - 2.6080
     - 2.5772
   * - 4
     - 2.6552
     - 2.6207
     - 2.5882
     - 2.5575
     - 2.5284
   * - 5
     - 2.6020
     - 2.5695
     - 2.5388
     - 2.5097
     - 2.4821
   * - 6
     - 2.5518
     - 2.5212
     - 2.4921
     - 2.4645
     - 2.4383
   * - 7
     - 2.5044
     - 2.4754
     - 2.4478
     - 2.4216
     - 2.3967
   * - 8
     - 2.4596
     - 2.4320
     - 2.4058
     - 2.3809
     - 2.3572
   * - 9
     - 2.4170
     - 2.3908
     - 2.3659
     - 2.3421
     - 2.3195
   * - 10
     - 2.3765
     - 2.3516
     - 2.3278
     - 2.3052
     - 2.2835
   * - 11
     - 2.3380
     - 2.3142
     - 2.2915
     - 2.2699
     - 2.2492
   * - 12
     - 2.3012
     - 2.2785
     - 2.2568
     - 2.2361
     - 2.2163
   * - 13
     - 2.2662
     - 2.2444
     - 2.2237
     - 2.2038
     - 2.1848
   * - 14
     - 2.2326
     - 2.2118
     - 2.1919
     - 2.1729
     - 2.1546
   * - 15
     - 2.2005
     - 2.1805
     - 2.1615
     - 2.1432
     - 2.1256

.. list-table:: Frequency (GHz) against code and sensor, fast
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 3.0284
     - 2.9784
     - 2.9317
     - 2.8880
     - 2.8470
   * - 1
     - 2.9672
     - 2.9200
     - 2.8759
     - 2.8346
     - 2.7958
   * - 2
     - 2.9095
     - 2.8649
     - 2.8232
     - 2.7840
     - 2.7471
   * - 3
     - 2.8550
     - 2.8128
     - 2.7732
     - 2.7360
     - 2.7010
   * - 4
     - 2.8034
     - 2.7634
     - 2.7258
     - 2.6904
     - 2.6570
   * - 5
     - 2.7545
     - 2.7165
     - 2.6807
     - 2.6470
     - 2.6151
   * - 6
     - 2.7081
     - 2.6719
     - 2.6378
     - 2.6056
     - 2.5752
   * - 7
     - 2.6639
     - 2.6294
     - 2.5969
     - 2.5661
     - 2.5370
   * - 8
     - 2.6218
     - 2.5889
     - 2.5578
     - 2.5283
     - 2.5004
   * - 9
     - 2.5816
     - 2.5501
     - 2.5203
     - 2.4921
     - 2.4653
   * - 10
     - 2.5431
     - 2.5130
     - 2.4845
     - 2.4574
     - 2.4317
   * - 11
     - 2.5064
     - 2.4775
     - 2.4501
     - 2.4241
     - 2.3994
   * - 12
     - 2.4711
     - 2.4434
     - 2.4171
     - 2.3921
     - 2.3683
   * - 13
     - 2.4373
     - 2.4107
     - 2.3854
     - 2.3613
     - 2.3384
   * - 14
     - 2.4048
     - 2.3792
     - 2.3549
     - 2.3317
     - 2.3096
   * - 15
     - 2.3736
     - 2.3490
     - 2.3255
     - 2.3031
     - 2.2818

.. list-table:: Shift (MHz) from 100 fF to 200 fF of sensor
   :header-rows: 1

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 80.6
     - 76.3
     - 84.6
   * - 1
     - 75.9
     - 71.5
     - 80.1
   * - 2
     - 71.7
     - 67.2
     - 76.0
   * - 3
     - 67.8
     - 63.4
     - 72.3
   * - 4
     - 64.3
     - 59.9
     - 68.8
   * - 5
     - 61.1
     - 56.7
     - 65.6
   * - 6
     - 58.1
     - 53.8
     - 62.6
   * - 7
     - 55.4
     - 51.1
     - 59.9
   * - 8
     - 52.8
     - 48.6
     - 57.4
   * - 9
     - 50.5
     - 46.4
     - 55.0
   * - 10
     - 48.3
     - 44.3
     - 52.8
   * - 11
     - 46.3
     - 42.3
     - 50.7
   * - 12
     - 44.4
     - 40.5
     - 48.8
   * - 13
     - 42.7
     - 38.8
     - 47.0
   * - 14
     - 41.0
     - 37.3
     - 45.3
   * - 15
     - 39.5
     - 35.8
     - 43.7

Commands
--------

.. list-table::
   :header-rows: 1

   * - Command
     - What it does
   * - ``python -m tultank.model --code 7 --csens 100f --corner fast``
     - Model frequency at one point, its error against one transistor run there, the
       spread from unit mismatch and the phase-noise estimate (``make model``)
   * - ``make model-bench CORNER=slow``
     - The sign-off bench ``model`` at one corner
   * - ``make test-table``
     - Rewrites ``tultank/model_test_mode.json``
   * - ``make model-records``
     - The records above
