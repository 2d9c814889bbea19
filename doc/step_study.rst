Time step and run length
========================

The transient's maximum step sets the measured frequency, so the benches' step was chosen
from one study at tt, code 7, 100 fF. The tran bench was run with its maximum step at 2,
3, 4 and 5 ps and its stop at 80 ns (`signoff sim`, one run each at tt, two at a time on a
machine shared with other ngspice runs). The frequency and amplitude were read by
tultank.freq over the 20 tank cycles before each stop time. The circuit was the first cut
(open-loop head), schematic.

.. list-table:: Frequency (GHz) and amplitude (mV) against the step and the stop time
   :header-rows: 1

   * - Step
     - 30 ns
     - 40 ns
     - 50 ns
     - 80 ns
     - Error at 80 ns
     - Wall time, 80 ns
   * - 2 ps
     - 2.53489, 444.5
     - 2.53484, 445.8
     - 2.53482, 446.5
     - 2.53478, 447.3
     - reference
     - 132 s
   * - 3 ps
     - 2.53380, 444.3
     - 2.53376, 445.6
     - 2.53373, 446.4
     - 2.53370, 447.1
     - -0.043%
     - 86 s
   * - 4 ps
     - 2.53228, 443.9
     - 2.53224, 445.2
     - 2.53221, 446.0
     - 2.53218, 446.7
     - -0.103%
     - 60 s
   * - 5 ps
     - 2.53033, 443.4
     - 2.53029, 444.7
     - 2.53026, 445.4
     - 2.53022, 446.2
     - -0.180%
     - 54 s

With gear integration we took 4 ps for every bench but tran, which kept 2 ps for the main function figure.
The error grows as the square of the step and is the same at every code, so it cancels in
the step DNL and in the sensor shift, and it reads the frequency 0.1% low. That is
2.6 MHz at code 0, well inside the margin of code 0 over its 2.60 GHz limit, and it
flatters code 15 by the same 0.1% against its 2.40 GHz limit. 5 ps saves little more
time for almost twice the error.

The frequency settles within 30 ns (0.004% from 30 to 80 ns at every step), while the
open-loop amplitude still creeps by 0.6%. The slow corner takes up to 24 ns to reach 90%, so each bank run stops at 55 ns and is
measured over its last 21 ns, which hold four DIVOUT periods at code 15 with 200 fF. The extractor
refuses a window whose period or envelope drifts between its halves (0.1% and 3%), so a
run that has not settled fails instead of giving a figure.

Trapezoidal integration
-----------------------

Gear integration damps the tank and pulls its frequency down, so the step had to stay
small. Trapezoidal integration keeps the phase. We reran the study on the extracted core
with the amplitude loop, at tt, code 7, 100 fF, with 40 ns runs read from 28 ns (one run
each, five at a time on a machine shared with other ngspice runs).

.. list-table:: Frequency and wall time against the method and the step
   :header-rows: 1

   * - Method and step
     - Frequency (GHz)
     - Error
     - Wall time
   * - gear, 2 ps
     - 2.52676
     - reference
     - 123 s
   * - gear, 4 ps
     - 2.52421
     - -0.101%
     - 69 s
   * - gear, 8 ps
     - 2.51425
     - -0.495%
     - 41 s
   * - trapezoidal, 4 ps
     - 2.52676
     - 0.000%
     - 56 s
   * - trapezoidal, 6 ps
     - 2.52570
     - -0.042%
     - 42 s
   * - trapezoidal, 8 ps
     - 2.52420
     - -0.101%
     - 31 s

Trapezoidal at 8 ps reads exactly as gear did at 4 ps, in less than half the time, and
trapezoidal at 4 ps reads as gear at 2 ps. We take trapezoidal for every bench, at 8 ps,
and at 4 ps for the tran bench's main function figure. The two worst bank runs agree
with gear at 4 ps over their last 21 ns (55 ns runs from the operating point):

- slow, code 15, 200 fF: 2.13094 GHz, 469.1 mV and ratio 8.0000 by both methods;
- fast, code 0, 0 fF: 3.03176 against 3.03174 GHz, 606.4 against 606.5 mV, and a
  varactor peak of 1.5601 against 1.5603 V over the whole run.

With the loop's integrator at 0.8 pF and its 3.7 kohm zero, the slow corner's code 15
settles by about 40 ns (469 mV from 40 ns on, 200 fF), so the bank's runs are back at
55 ns and are read over their last 21 ns.


A 16 ps step where only steps and amplitudes count
--------------------------------------------------

CI's CPU time is dominated by transient length, at about 0.7 CPU-s per simulated
nanosecond at 8 ps and 0.45 at 16 ps on the extracted core. We ran codes 0, 7, 8 and 15
at tt, 100 fF, in 40 ns runs read over the 20 cycles before the stop (plain ngspice on
the netlist that `signoff sim` writes, one run at a time).

.. list-table:: Frequency (GHz) at 8 and 16 ps, trapezoidal
   :header-rows: 1

   * - Code
     - 8 ps
     - 16 ps
     - Change
   * - 0
     - 2.879637
     - 2.867997
     - -0.404%
   * - 7
     - 2.524175
     - 2.514771
     - -0.373%
   * - 8
     - 2.483323
     - 2.474323
     - -0.362%
   * - 15
     - 2.243586
     - 2.236740
     - -0.305%

The 7-to-8 step DNL reads 0.0003 LSB at 8 ps and -0.0016 LSB at 16 ps, and the four runs
took 127 CPU-s at 8 ps and 72 CPU-s at 16 ps.

Step correction
---------------

Each trapezoidal step turns a lossless LC's phase by 2 atan(w h/2) instead of w h, so a
run reads its frequency low by about (w h)^2/12. The extractor (tultank.freq) now solves
that relation over the time steps of each frequency window, so every tank frequency that a
bench prints is the one at a vanishing step. The same four runs, corrected, agree within
0.004%.

.. list-table:: Corrected frequency (GHz) at 8 and 16 ps
   :header-rows: 1

   * - Code
     - 8 ps
     - 16 ps
     - Change
   * - 0
     - 2.884673
     - 2.884613
     - -0.002%
   * - 7
     - 2.527566
     - 2.527480
     - -0.003%
   * - 8
     - 2.486551
     - 2.486473
     - -0.003%
   * - 15
     - 2.245966
     - 2.245917
     - -0.002%

The corrected step DNL reads 0.00034 LSB at 8 ps and 0.00022 LSB at 16 ps. The model's
transistor runs showed the same agreement between 4 and 8 ps (doc/model.rst). The bank,
sense, drift and step78 benches and the model's transistor runs therefore ran at 16 ps,
and the tran bench at 8 ps; they now run at 24 ps with a looser truncation control
(section "A 24 ps step on the three extractions"). DIVOUT is timed against the simulated tank, so the divider
ratio and the DIVOUT periods use the uncorrected frequency. The correction assumes the
trapezoidal rule, which every transient bench uses.

A 24 ps step on the three extractions
-------------------------------------

With the sense block and the divider drawn, the clean-clone CI of commit 394c1ab took
185.5 CPU-minutes against an aim of 150. Raising the benches' maximum step from 16 to
24 ps alone (commit 0b48939) saved little: its clean-clone CI took 159.6 CPU-minutes,
because ngspice's truncation-error control, under reltol=1e-4, already held the steps near
15 ps (a 45 ns bank run wrote 1438 points over its 21 ns window at 16 ps and 1460 at
24 ps). The bench parts (benches/parts.inc) now set trtol=20, which keeps the control 3.5
times tighter than ngspice's defaults and lets the maximum step bind: the tran deck at
24 ps, tt, took 1289 steps and 29.2 CPU-s with trtol=7 against 881 steps and 21.2 s with
trtol=20, and read the frequency within 0.007% and the amplitude within 0.4 mV.

Every bench was then run once at 24 ps with trtol=20, at fast, where the tank is fastest
and the step matters most (step78 at tt and amplitude_mismatch at slow with all their
samples, `signoff sim`, one bench at a time), and compared with the 16 ps figures of the
clean-clone CI of commit 394c1ab (trtol=7).

.. list-table:: 24 ps with trtol=20 against 16 ps with trtol=7, fast unless named
   :header-rows: 1

   * - Bench
     - Figures
     - 16 ps
     - 24 ps
   * - bank
     - corrected frequency, codes 0 to 15, worst change
     -
     - within 0.007%
   * - bank
     - worst step DNL (LSB)
     - 0.0040
     - 0.0062
   * - bank
     - smallest amplitude (mV), varactor peak (V)
     - 586.6, 1.5052
     - 586.6, 1.5056
   * - testexit
     - lowest amplitude (mV), DIVOUT periods (tank periods)
     - 580.9, 7.684 to 8.149
     - 580.7, 7.683 to 8.146
   * - testexit
     - reference channel (V), varactor peak (V)
     - -0.176, 1.5346
     - -0.158, 1.5355
   * - startup
     - t90 (ns), varactor peak (V)
     - 10.56, 1.5577
     - 10.67, 1.5573
   * - enable
     - peak ratio, restart t90 (ns)
     - 1.1088, 4.43
     - 1.1121, 4.59
   * - powerup
     - t90 (ns)
     - 12.63
     - 12.71
   * - sense
     - shift (MHz)
     - 58.92
     - 58.93
   * - drift
     - drift (%)
     - 0.1006
     - 0.0987
   * - step78 (tt, 20 samples)
     - DNL range (LSB)
     - -0.0035 to 0.0065
     - -0.0032 to 0.0072
   * - amplitude_mismatch (slow, 10 samples)
     - lowest amplitude (mV)
     - 445.3
     - 445.6
   * - model
     - err_pct (%), corrected code 0 frequency (GHz), CPU of the bench (s)
     - 0.189, 2.92604, 371
     - 0.186, 2.92588, 232
   * - loop (right: 16 ps with trtol=20)
     - overshoot (%), c0 in, c0 out, c15 in, c15 out
     - 4.34, 4.91, 1.50, 2.77
     - 5.59, 9.92, 0.94, 3.43

These benches now run at 24 ps with trtol=20, all but the loop and the tran bench. The
loop's overshoot is the difference of two amplitudes a few percent apart and follows the
step: with trtol=7 it read 2.50, 3.67, 1.20 and 1.80% at 8 ps and 4.34, 4.91, 1.50 and
2.77% at 16 ps, and at 24 ps 4.63, 5.51, 1.42 and 6.26%. The loop bench therefore keeps
16 ps and trtol=7, where its figure reads high by up to 1.2 points against 8 ps. The tran
bench stays at 8 ps, where the maximum step binds either way (its figures at fast were the
same to six digits).
