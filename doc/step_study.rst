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

We take 4 ps for every bench but tran, which keeps 2 ps for the main function figure.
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
