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
whole-circuit deck (``whole.sp``) runs 26 ns at a 24 ps trapezoidal step and is read over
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
uncorrected reading (``err_uncorrected_pct``). The figures of this paragraph come from
runs at 8 ps with the core alone drawn. At 16 ps, where the correction is about four
times larger, the slow corner gave err_pct 0.421% against 0.414% at 8 ps, for 214 CPU-s of the bench against 326 s
(``signoff sim signoff/tultank.toml model --corner slow``, with every block as committed
then), so the deck ran at 16 ps. On the three extractions, at fast, 24 ps with the looser
truncation control of the bench parts (trtol=20) gave err_pct 0.186% against 0.189% at
16 ps (doc/step_study.rst), and the deck now runs at 24 ps.

.. list-table:: Agreement and the figures behind it, the three extractions, from the clean-clone ``.ci/run`` of commit a5b7721 (``signoff sim signoff/tultank.toml model --corner CORNER`` reruns one)
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
   * - err_pct (%), worst of codes 0 to 15
     - 0.206
     - 0.219
     - 0.186
   * - Code with the worst error, and its signed error (%)
     - 0, -0.206
     - 0, -0.219
     - 2, -0.186
   * - Signed error at code 15 (%)
     - -0.193
     - -0.198
     - -0.169
   * - Worst error against the uncorrected reading (%)
     - 1.186
     - 1.205
     - 1.118
   * - Code 0, transistors corrected and model (GHz)
     - 2.86930, 2.86338
     - 2.81594, 2.80977
     - 2.92588, 2.92058
   * - Code 15, transistors corrected and model (GHz)
     - 2.23819, 2.23387
     - 2.16140, 2.15712
     - 2.32370, 2.31977
   * - Step correction at 24 ps, codes 0 and 15 (%)
     - 1.395, 0.936
     - 1.428, 0.878
     - 1.302, 0.983
   * - Model level and run common mode, code 0 (V)
     - 0.433, 0.439
     - 0.498, 0.515
     - 0.392, 0.386
   * - Fixed part at code 0 (fF)
     - 328.8
     - 330.7
     - 328.7
   * - Unit step, drawn core (fF)
     - 64.73
     - 72.70
     - 56.68
   * - Unit step sigma, 16 units (fF)
     - 0.070
     - 0.077
     - 0.062
   * - Sensor path resistance (ohm)
     - 7.19
     - 9.85
     - 6.63
   * - Model shift at code 7, 100 to 200 fF (MHz)
     - 55.2
     - 51.0
     - 59.7
   * - pn_1m_dbc (dBc/Hz), estimate
     - -118.3
     - -118.4
     - -117.9
   * - Tank Q and parallel resistance (ohm), code 7
     - 7.71, 263
     - 7.62, 251
     - 7.62, 270
   * - Head current at the operating point (mA)
     - 2.56
     - 2.37
     - 2.95
   * - Noise factor (total over the tank's own noise)
     - 3.64
     - 3.57
     - 3.77
   * - CPU of the bench (s), its ngspice runs
     - 216
     - 216
     - 240

The sensor path resistance in this table is the model's own sense bench on the sense
block's capacitance extraction, whose switches and resistors are the schematic's; the
sense block's row (signoff/sense.toml) reads it on the extraction with its wiring
resistance.

On the three extractions the model reads low at every code and corner, by 0.17 to 0.22%.
With the core alone drawn and the sense block and divider as schematics with estimated
wire loads (the clean-clone run of commit 1f38852), it read low by about 0.4% at code 0
and 0.31% at code 15. A study made then, with the core alone drawn, shows where; it was
not repeated on the three extractions. A run of the whole circuit at tt, code 0, with a
zero-volt probe in every tank pin of every block, showed it. The detector, the divider and the wiring carry what their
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
writes them to ``build/model/records.rst``. The records below ran on commit 394c1ab, before
the extraction's parallel capacitors were merged into one a net pair and before the bench
parts' truncation control moved to trtol=20; they were not rerun after.

Made by ``python -m tultank.model --records`` on the extractions build/layout/tultank_core.spice, build/layout/tultank_sense.spice, build/layout/tultank_divider.spice.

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
     - +0.0043
     - +0.0042
     - +0.0041
     - +0.0040
     - +0.0038
     - 0.0042
   * - slow
     - +0.0049
     - +0.0048
     - +0.0046
     - +0.0045
     - +0.0043
     - 0.0041
   * - fast
     - +0.0036
     - +0.0035
     - +0.0034
     - +0.0033
     - +0.0031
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
     - 2.9544
     - 2.9074
     - 2.8634
     - 2.8220
     - 2.7832
   * - 1
     - 2.8896
     - 2.8455
     - 2.8041
     - 2.7652
     - 2.7286
   * - 2
     - 2.8288
     - 2.7874
     - 2.7484
     - 2.7117
     - 2.6770
   * - 3
     - 2.7717
     - 2.7326
     - 2.6958
     - 2.6611
     - 2.6283
   * - 4
     - 2.7178
     - 2.6810
     - 2.6461
     - 2.6132
     - 2.5821
   * - 5
     - 2.6670
     - 2.6321
     - 2.5991
     - 2.5678
     - 2.5382
   * - 6
     - 2.6189
     - 2.5858
     - 2.5544
     - 2.5247
     - 2.4965
   * - 7
     - 2.5732
     - 2.5418
     - 2.5119
     - 2.4836
     - 2.4567
   * - 8
     - 2.5299
     - 2.4999
     - 2.4715
     - 2.4445
     - 2.4188
   * - 9
     - 2.4886
     - 2.4601
     - 2.4329
     - 2.4071
     - 2.3826
   * - 10
     - 2.4493
     - 2.4220
     - 2.3961
     - 2.3714
     - 2.3479
   * - 11
     - 2.4117
     - 2.3857
     - 2.3609
     - 2.3372
     - 2.3146
   * - 12
     - 2.3758
     - 2.3509
     - 2.3271
     - 2.3044
     - 2.2828
   * - 13
     - 2.3415
     - 2.3176
     - 2.2948
     - 2.2730
     - 2.2522
   * - 14
     - 2.3086
     - 2.2856
     - 2.2637
     - 2.2428
     - 2.2227
   * - 15
     - 2.2770
     - 2.2549
     - 2.2339
     - 2.2137
     - 2.1944

.. list-table:: Frequency (GHz) against code and sensor, slow
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 2.8958
     - 2.8514
     - 2.8098
     - 2.7706
     - 2.7338
   * - 1
     - 2.8274
     - 2.7859
     - 2.7470
     - 2.7103
     - 2.6757
   * - 2
     - 2.7635
     - 2.7247
     - 2.6882
     - 2.6537
     - 2.6212
   * - 3
     - 2.7037
     - 2.6673
     - 2.6330
     - 2.6005
     - 2.5698
   * - 4
     - 2.6476
     - 2.6134
     - 2.5810
     - 2.5504
     - 2.5213
   * - 5
     - 2.5949
     - 2.5626
     - 2.5320
     - 2.5030
     - 2.4755
   * - 6
     - 2.5451
     - 2.5146
     - 2.4856
     - 2.4581
     - 2.4320
   * - 7
     - 2.4980
     - 2.4691
     - 2.4416
     - 2.4155
     - 2.3907
   * - 8
     - 2.4535
     - 2.4260
     - 2.3999
     - 2.3751
     - 2.3514
   * - 9
     - 2.4112
     - 2.3851
     - 2.3603
     - 2.3366
     - 2.3140
   * - 10
     - 2.3710
     - 2.3462
     - 2.3225
     - 2.2999
     - 2.2783
   * - 11
     - 2.3327
     - 2.3090
     - 2.2864
     - 2.2648
     - 2.2442
   * - 12
     - 2.2962
     - 2.2736
     - 2.2519
     - 2.2313
     - 2.2115
   * - 13
     - 2.2614
     - 2.2397
     - 2.2190
     - 2.1992
     - 2.1802
   * - 14
     - 2.2280
     - 2.2073
     - 2.1874
     - 2.1684
     - 2.1502
   * - 15
     - 2.1961
     - 2.1762
     - 2.1571
     - 2.1389
     - 2.1213

.. list-table:: Frequency (GHz) against code and sensor, fast
   :header-rows: 1

   * - Code
     - 0 fF
     - 50 fF
     - 100 fF
     - 150 fF
     - 200 fF
   * - 0
     - 3.0167
     - 2.9670
     - 2.9206
     - 2.8771
     - 2.8364
   * - 1
     - 2.9561
     - 2.9093
     - 2.8654
     - 2.8243
     - 2.7856
   * - 2
     - 2.8990
     - 2.8547
     - 2.8132
     - 2.7742
     - 2.7375
   * - 3
     - 2.8450
     - 2.8031
     - 2.7638
     - 2.7267
     - 2.6918
   * - 4
     - 2.7940
     - 2.7542
     - 2.7168
     - 2.6816
     - 2.6483
   * - 5
     - 2.7455
     - 2.7078
     - 2.6722
     - 2.6386
     - 2.6068
   * - 6
     - 2.6995
     - 2.6636
     - 2.6296
     - 2.5975
     - 2.5672
   * - 7
     - 2.6557
     - 2.6214
     - 2.5890
     - 2.5584
     - 2.5293
   * - 8
     - 2.6140
     - 2.5812
     - 2.5502
     - 2.5209
     - 2.4931
   * - 9
     - 2.5741
     - 2.5428
     - 2.5131
     - 2.4850
     - 2.4583
   * - 10
     - 2.5360
     - 2.5060
     - 2.4776
     - 2.4506
     - 2.4249
   * - 11
     - 2.4995
     - 2.4708
     - 2.4435
     - 2.4175
     - 2.3929
   * - 12
     - 2.4645
     - 2.4369
     - 2.4107
     - 2.3858
     - 2.3620
   * - 13
     - 2.4310
     - 2.4045
     - 2.3792
     - 2.3552
     - 2.3324
   * - 14
     - 2.3987
     - 2.3732
     - 2.3490
     - 2.3258
     - 2.3038
   * - 15
     - 2.3677
     - 2.3432
     - 2.3198
     - 2.2975
     - 2.2762

.. list-table:: Shift (MHz) from 100 fF to 200 fF of sensor
   :header-rows: 1

   * - Code
     - tt
     - slow
     - fast
   * - 0
     - 80.2
     - 75.9
     - 84.2
   * - 1
     - 75.6
     - 71.2
     - 79.8
   * - 2
     - 71.4
     - 67.0
     - 75.7
   * - 3
     - 67.6
     - 63.2
     - 72.0
   * - 4
     - 64.1
     - 59.7
     - 68.5
   * - 5
     - 60.9
     - 56.5
     - 65.4
   * - 6
     - 57.9
     - 53.6
     - 62.4
   * - 7
     - 55.2
     - 51.0
     - 59.7
   * - 8
     - 52.7
     - 48.5
     - 57.2
   * - 9
     - 50.4
     - 46.3
     - 54.8
   * - 10
     - 48.2
     - 44.2
     - 52.7
   * - 11
     - 46.2
     - 42.2
     - 50.6
   * - 12
     - 44.4
     - 40.5
     - 48.7
   * - 13
     - 42.6
     - 38.8
     - 46.9
   * - 14
     - 41.0
     - 37.2
     - 45.2
   * - 15
     - 39.5
     - 35.8
     - 43.6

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
