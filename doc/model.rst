Frequency model
===============

The model (``tultank/model.py``) gives the tank frequency from the coarse code and the
sensor capacitance. The tank oscillates where the susceptance across TANKP and TANKN is
zero, so the model solves

    Im( Y_L(w) + n Y_on(w) + (15 - n) Y_off(w) + Y_electrode(w) + Y_sense(w) ) + w C_fixed = 0

for w, with n the number of units that the code turns on:

- Y_L is the bench inductor, 2 nH in series with 3.14 ohm (Q 10 at 2.5 GHz). Its loss
  alone lowers the frequency by about 0.5%.
- Y_on and Y_off are one bank unit, on and off, each taken as a series RC, so that its
  parallel capacitance is C Q^2 / (1 + Q^2) with Q = 1 / (w R C). This is equation 5 of
  "A 0.5 V 0.18 um CMOS LC-VCO with a novel switched varactor technique" (section 3).
- Y_electrode is the electrode, 200 fF plus the sensor, in series with its own 10 ohm and
  with the sensor path's resistance and coupling capacitance.
- Y_sense is the rest of the sense block (reference path, switch and bias parasitics).
- C_fixed is everything else: the pair, the divider and detector inputs, wiring and the
  extracted parasitics of the off bank.

We solve the equation with scipy's brentq. L is the bench's own 2 nH. Every other term
comes from cell benches at the corner, and C_fixed comes from one whole-circuit run at
code 0 with 100 fF.

Parameters
----------

The benches are plain ngspice decks in ``benches/model``. Each cell bench (core, unit,
mismatch and sense) drives its block with a differential sine of the tank's amplitude (the loop's set point, 0.45 VDD
differential peak) at 2.5 GHz and takes the fundamental of the current over the last
8 cycles. A small-signal AC run at the bias point would miss the off varactor's
large-signal capacitance.

.. list-table:: Cell benches
   :header-rows: 1

   * - Deck
     - Block
     - Gives
   * - ``core.sp``
     - tultank_core, extracted, at codes 0 and 15
     - the drawn bank's step per unit, as an on unit (Y_on)
   * - ``unit.sp``
     - tultank_varunit, one on and one off, with bit 0's bias strings
     - Y_off, and the schematic unit's own step for comparison
   * - ``mismatch.sp``
     - 16 instances of tultank_varunit, mismatch models, seed 1, on and then off
     - the spread of the unit step
   * - ``sense.sp``
     - tultank_sense with the bench electrode at 100 fF, normal and TEST
     - the sensor path's series resistance and coupling, Y_sense in both modes
   * - ``whole.sp``
     - the whole circuit, 45 ns at a 4 ps step
     - the frequency that sets C_fixed (code 0) and the transistor frequencies
   * - ``noise.sp``
     - the whole circuit at its operating point, code 7
     - the active devices' noise currents

Note that the step comes from the drawn core and not from the unit's schematic. The
extraction puts about 33 fF between each varactor's gate and channel wiring, and the
drawn step is 3.6% smaller than the schematic unit's (64.73 against 67.16 fF at tt).
Since the error in 1/f^2 grows with the code, the schematic step alone put the model's
code 15 at 2.2257 GHz at tt, against the bank bench's 2.243 GHz (0.77% low). The off units' extra capacitance does not depend on the code and lands in
C_fixed.

The model takes its parameters at every run and writes no cache. The command bench and
the command line run their own cell benches at the corner they are given.

Agreement with the transistors
------------------------------

The command bench ``model`` in ``signoff/tultank.toml`` runs the cell benches, then the
whole circuit at codes 0 to 15 with 100 fF, each from its own operating point, on the
extracted core. It prints ``err_pct``, the largest of abs(model - transistors) /
transistors over the 16 codes. Code 0 sets C_fixed, so it agrees by construction and
the figure rests on codes 1 to 15.

The table below was made with gear integration at 4 ps, before the benches moved to the
trapezoidal rule at 8 ps. The clean-clone CI run of commit f15d4f2, at 8 ps, gave err_pct
0.053, 0.049 and 0.041% at tt, slow and fast.

.. list-table:: Agreement and the parameters behind it, extracted core, ``signoff sim signoff/tultank.toml model --corner CORNER``
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - err_pct (%), worst of codes 0 to 15
     - 0.054
     - 0.050
     - 0.042
   * - Code with the worst error
     - 15
     - 15
     - 15
   * - Code 0, transistors and model (GHz)
     - 2.87954
     - 2.82515
     - 2.93715
   * - Code 15, transistors (GHz)
     - 2.24356
     - 2.16617
     - 2.32985
   * - Code 15, model (GHz)
     - 2.24234
     - 2.16508
     - 2.32888
   * - Unit step, drawn core (fF)
     - 64.73
     - 72.70
     - 56.68
   * - Unit step, unit schematic (fF)
     - 67.16
     - 75.33
     - 58.88
   * - Unit step sigma, 16 units (fF)
     - 0.070
     - 0.077
     - 0.062
   * - Sensor path resistance (ohm)
     - 7.57
     - 10.20
     - 7.09
   * - C_fixed (fF)
     - 242.6
     - 242.9
     - 245.0
   * - Model shift at code 7, 100 to 200 fF (MHz)
     - 55.4
     - 51.0
     - 60.0
   * - pn_1m_dbc (dBc/Hz), estimate
     - -118.9
     - -119.0
     - -118.5
   * - Tank Q and parallel resistance (ohm), code 7
     - 8.56, 274
     - 8.34, 260
     - 8.64, 285
   * - Amplitude at code 7 (mV) and head current at the operating point (mA)
     - 532, 2.48
     - 473, 2.30
     - 592, 2.86
   * - Noise factor (total over the tank's own noise)
     - 3.70
     - 3.61
     - 3.86

The error grows steadily with the code and is below 0.06% everywhere, so the drawn
step is about 0.2% smaller in the oscillating circuit than at the forced sine of the core
bench. The model's sensor shift lies within 1.5% of the sense bench's transistor figure
(54.7, 50.3 and 59.3 MHz at a 4 ps step). One corner of the bench took 10.5 to 12 minutes
of wall time with its two ngspice processes on a machine shared with other runs. The
cell benches take under 40 s of CPU a corner (the core bench 22 s of it) and the noise
bench a few seconds.

Phase-noise estimate
--------------------

ngspice has no periodic noise analysis, so ``pn_1m_dbc`` is an estimate. We use
Leeson's form with the tank's own noise and the active devices' noise currents:

    L(1 MHz) = S_i R^2 (f0 / (2 Q 1 MHz))^2 / A^2

- R and Q are the passive tank's differential parallel resistance and loaded Q at code 7
  from the model (inductor, bank units and sensor path). The pair's output conductance
  and the divider and detector inputs are not counted, so Q is slightly high.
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
terms use the sense bench's TEST run in place of the electrode and Y_sense, with C_fixed
from the normal-mode code-0 run.

As a check, the whole circuit was run under TEST at tt, CODE 7 and SCODE 0 and 15 (one
45 ns run each, with the model's whole-circuit deck and TEST and SCODE set). The
transistors gave 2.88815 and 2.24668 GHz against the table's 2.88683 and 2.24624 GHz,
so the table is 0.046% and 0.019% low. The slow and fast columns were not checked
against transistors.

Records
-------

These records are too long for CI and come from the model alone. ``make model-records``
writes them to ``build/model/records.rst``.

Made by ``python -m tultank.model --records`` on the extracted core (build/layout/tultank_core.spice).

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
     - +0.0038
     - 0.0042
   * - slow
     - +0.0049
     - +0.0048
     - +0.0046
     - +0.0044
     - +0.0042
     - 0.0041
   * - fast
     - +0.0038
     - +0.0037
     - +0.0036
     - +0.0034
     - +0.0033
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
     - 2.9714
     - 2.9239
     - 2.8795
     - 2.8379
     - 2.7988
   * - 1
     - 2.9056
     - 2.8611
     - 2.8194
     - 2.7803
     - 2.7434
   * - 2
     - 2.8439
     - 2.8021
     - 2.7629
     - 2.7259
     - 2.6911
   * - 3
     - 2.7860
     - 2.7466
     - 2.7096
     - 2.6747
     - 2.6417
   * - 4
     - 2.7315
     - 2.6943
     - 2.6592
     - 2.6262
     - 2.5949
   * - 5
     - 2.6800
     - 2.6448
     - 2.6116
     - 2.5802
     - 2.5504
   * - 6
     - 2.6312
     - 2.5979
     - 2.5664
     - 2.5365
     - 2.5082
   * - 7
     - 2.5850
     - 2.5534
     - 2.5234
     - 2.4950
     - 2.4680
   * - 8
     - 2.5412
     - 2.5111
     - 2.4825
     - 2.4554
     - 2.4296
   * - 9
     - 2.4995
     - 2.4707
     - 2.4435
     - 2.4176
     - 2.3929
   * - 10
     - 2.4597
     - 2.4323
     - 2.4062
     - 2.3815
     - 2.3579
   * - 11
     - 2.4217
     - 2.3956
     - 2.3706
     - 2.3469
     - 2.3243
   * - 12
     - 2.3855
     - 2.3604
     - 2.3365
     - 2.3138
     - 2.2921
   * - 13
     - 2.3508
     - 2.3268
     - 2.3039
     - 2.2820
     - 2.2611
   * - 14
     - 2.3175
     - 2.2945
     - 2.2725
     - 2.2515
     - 2.2314
   * - 15
     - 2.2856
     - 2.2635
     - 2.2423
     - 2.2221
     - 2.2028

.. list-table:: Frequency (GHz) against code and sensor, slow
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 2.9118
     - 2.8671
     - 2.8252
     - 2.7858
     - 2.7489
   * - 1
     - 2.8424
     - 2.8007
     - 2.7615
     - 2.7247
     - 2.6900
   * - 2
     - 2.7776
     - 2.7386
     - 2.7019
     - 2.6673
     - 2.6347
   * - 3
     - 2.7171
     - 2.6805
     - 2.6460
     - 2.6134
     - 2.5827
   * - 4
     - 2.6603
     - 2.6259
     - 2.5934
     - 2.5626
     - 2.5335
   * - 5
     - 2.6069
     - 2.5745
     - 2.5438
     - 2.5147
     - 2.4871
   * - 6
     - 2.5566
     - 2.5259
     - 2.4968
     - 2.4693
     - 2.4431
   * - 7
     - 2.5090
     - 2.4800
     - 2.4524
     - 2.4262
     - 2.4014
   * - 8
     - 2.4640
     - 2.4364
     - 2.4102
     - 2.3853
     - 2.3617
   * - 9
     - 2.4213
     - 2.3951
     - 2.3702
     - 2.3464
     - 2.3238
   * - 10
     - 2.3807
     - 2.3557
     - 2.3320
     - 2.3093
     - 2.2877
   * - 11
     - 2.3420
     - 2.3182
     - 2.2956
     - 2.2739
     - 2.2533
   * - 12
     - 2.3052
     - 2.2825
     - 2.2608
     - 2.2401
     - 2.2203
   * - 13
     - 2.2700
     - 2.2483
     - 2.2275
     - 2.2077
     - 2.1887
   * - 14
     - 2.2363
     - 2.2155
     - 2.1956
     - 2.1766
     - 2.1584
   * - 15
     - 2.2041
     - 2.1842
     - 2.1651
     - 2.1468
     - 2.1293

.. list-table:: Frequency (GHz) against code and sensor, fast
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 3.0341
     - 2.9839
     - 2.9371
     - 2.8934
     - 2.8524
   * - 1
     - 2.9726
     - 2.9254
     - 2.8812
     - 2.8398
     - 2.8009
   * - 2
     - 2.9147
     - 2.8701
     - 2.8282
     - 2.7890
     - 2.7521
   * - 3
     - 2.8600
     - 2.8178
     - 2.7781
     - 2.7408
     - 2.7058
   * - 4
     - 2.8083
     - 2.7682
     - 2.7305
     - 2.6951
     - 2.6617
   * - 5
     - 2.7592
     - 2.7211
     - 2.6853
     - 2.6515
     - 2.6196
   * - 6
     - 2.7126
     - 2.6764
     - 2.6422
     - 2.6100
     - 2.5795
   * - 7
     - 2.6683
     - 2.6337
     - 2.6011
     - 2.5703
     - 2.5411
   * - 8
     - 2.6260
     - 2.5930
     - 2.5619
     - 2.5324
     - 2.5044
   * - 9
     - 2.5857
     - 2.5542
     - 2.5243
     - 2.4961
     - 2.4693
   * - 10
     - 2.5471
     - 2.5170
     - 2.4884
     - 2.4613
     - 2.4355
   * - 11
     - 2.5102
     - 2.4813
     - 2.4539
     - 2.4279
     - 2.4031
   * - 12
     - 2.4749
     - 2.4471
     - 2.4208
     - 2.3958
     - 2.3719
   * - 13
     - 2.4410
     - 2.4143
     - 2.3890
     - 2.3649
     - 2.3419
   * - 14
     - 2.4084
     - 2.3827
     - 2.3584
     - 2.3351
     - 2.3130
   * - 15
     - 2.3770
     - 2.3524
     - 2.3289
     - 2.3065
     - 2.2852

.. list-table:: Shift (MHz) from 100 fF to 200 fF of sensor
   :header-rows: 1

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 80.7
     - 76.2
     - 84.8
   * - 1
     - 76.0
     - 71.5
     - 80.2
   * - 2
     - 71.8
     - 67.2
     - 76.1
   * - 3
     - 67.9
     - 63.3
     - 72.4
   * - 4
     - 64.4
     - 59.8
     - 68.9
   * - 5
     - 61.1
     - 56.6
     - 65.7
   * - 6
     - 58.2
     - 53.7
     - 62.7
   * - 7
     - 55.4
     - 51.0
     - 60.0
   * - 8
     - 52.9
     - 48.6
     - 57.4
   * - 9
     - 50.6
     - 46.3
     - 55.1
   * - 10
     - 48.4
     - 44.2
     - 52.8
   * - 11
     - 46.4
     - 42.3
     - 50.8
   * - 12
     - 44.5
     - 40.5
     - 48.8
   * - 13
     - 42.7
     - 38.8
     - 47.0
   * - 14
     - 41.1
     - 37.2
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
