Test-mode sequencer
===================

The sequencer (`rtl/tultank_seq.sv`, sg13g2_stdcell) checks the coarse bank in TEST mode,
where the on-chip 300 fF reference replaces the electrode and the bank drivers take
SCODE. It steps SCODE from 0 to 15, counts DIVOUT over a gate of tester clocks at each
code and judges every step of the bank's capacitance from the 16 counts. It runs on the
tester clock, except for the DIVOUT counter, which runs on DIVOUT itself.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 60

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - Tester clock, 10 MHz slowest and 50 MHz fastest
   * - rst_n
     - input
     - Asynchronous reset, active low, released through a two-flop synchroniser
   * - test
     - input
     - TEST. A rising edge starts a sweep, and a low level stops it
   * - divout
     - input
     - DIVOUT, up to 379.5 MHz
   * - gate_short
     - input
     - Low: gate of 1024 tester clocks. High: 256 tester clocks, for simulation
   * - window[3:0]
     - input
     - Window on each step's DNL in sixteenths of an LSB. 0 selects 8 (0.5 LSB)
   * - step_low[19:0], step_high[19:0]
     - input
     - Absolute limits on every signed step of the ratio figure (see Step limits). A low
       limit of 0 acts as 1, so a step must always be positive
   * - scode[3:0]
     - output
     - Bank code during the sweep. It stays at 15 after the sweep and is 0 while TEST is
       low
   * - done
     - output
     - The sweep and its judgement are complete
   * - fail
     - output
     - At least one step failed
   * - fail_step[3:0]
     - output
     - First failing step k, from code k-1 to code k (1 to 15), or 0

The settling wait after TEST rises and after every SCODE change is 128 tester clocks,
2.56 us at 50 MHz and 12.8 us at 10 MHz. DONE, FAIL and FAIL_STEP hold until the next
sweep starts. The wait and the short gate are module parameters (SETTLE_CLOCKS, 128, and
GATE_SHORT, 256). Only the mixed-signal bench sets them shorter, and the macro uses the
defaults.

A tester must read FAIL and FAIL_STEP only once DONE is high. FAIL rises during the
judgement as soon as a step is flagged, which can be about 700 tester clocks before DONE.
A reset released while TEST is already high starts a sweep, as a TEST rising edge does.

Operation
---------

TEST is synchronised to the tester clock, and its rising edge starts the sweep at code 0.
For each code we wait 128 clocks, raise the gate for 1024 clocks and then wait for the
count to come back:

- The gate crosses into the DIVOUT domain through a two-flop synchroniser. Its first
  synchronised high clears the counter, and the counter runs while it stays high.
- The synchronised gate, delayed by four more DIVOUT cycles, returns as an acknowledge
  through a two-flop synchroniser in the tester domain. The count is taken once the
  acknowledge has risen and fallen again, so the counter has stopped and its carries have
  landed at least one tester clock earlier. The 16-bit count crosses as a bus and is
  never sampled while it moves.
- All 16 counts are kept, with a flag for each code that gave no usable count.

The counter is built from four 4-bit groups, each stepped by a registered carry from the
group below, so that it runs at 417.5 MHz at the slow corner. The upper groups lag the
lowest by up to three DIVOUT cycles, which the acknowledge's delay covers.

A fixed capacitance step moves the frequency roughly as f^3, so equal count steps do not
mean equal capacitance steps. The judgement therefore works on a ratio figure
R = floor(floor(2^44/N)/N), which equals floor(2^44/N^2) and is proportional to 1/f^2 and
so to the tank capacitance. A restoring divider of 48 steps forms it in two passes
without a multiplier. R is formed for code 0 and code 15 first, giving the span
R15 - R0, which is 15 mean steps. Each step k = R(k) - R(k-1) is then flagged when

- either of its codes has no usable count,
- it is below step_low (or below 1) or above step_high,
- 16 |15 step - span| exceeds window x span, that is, its DNL against the mean step of
  codes 0 to 15 exceeds the window. This test is skipped when code 0 or code 15 has no
  usable count, because the mean step is then unknown.

The first flagged step is FAIL_STEP. A sweep at 50 MHz takes about 18,600 clocks (372 us)
and the judgement about 1,700 more. At 10 MHz the same sweep takes 1.9 ms.

Step limits
-----------

A check against the mean step alone passes a bank whose select is stuck (every step near
zero) and a bank of reversed polarity (uniform negative steps), and a CML divider with no
input runs free at a frequency that does not depend on the code. The absolute limits
catch all three. They
come from the unit cell's step, 58 to 76 fF over the corners for the committed cell
(0.9 of the 65 to 84 fF that one-cell benches of the kit's devices gave at 294 fF
coupling). We set the lower limit at half the smallest unit step and the upper one at
1.5 times the largest, 29 fF and 114 fF, so a step 0.4 LSB off passes both at any corner.

On the bench inductor L = 2 nH, a step of C farads is worth

   step = C x 2^50 x 4 pi^2 x L x f_tester^2 / G^2

in R, where G is the gate length in tester clocks. The limits are therefore programmed for
the tester clock in use and rounded inwards:

.. list-table::
   :header-rows: 1

   * - Tester clock
     - Gate (clocks)
     - R per fF
     - step_low (29 fF)
     - step_high (114 fF)
   * - 50 MHz
     - 1024
     - 211.9
     - 6147
     - 24162
   * - 10 MHz
     - 1024
     - 8.48
     - 246
     - 966
   * - 50 MHz
     - 256
     - 3391
     - 98344
     - 386593

Sizing
------

- Counter. At 10 MHz the gate lasts 102.4 us, and DIVOUT at 417.5 MHz (10% above its
  highest frequency at any corner or crossing) gives 42,752 cycles, so the counter has 16
  bits. It saturates at 65,535 and flags the code. A slower tester clock is not
  supported, and an overflow fails the test rather than wrapping.
- Count floor. A count below 1024 would put R past 24 bits, so such a code is flagged.
  With the 1024-clock gate at 50 MHz this is DIVOUT below 51 MHz.
- Settling wait. The bank's channel bias (40 kohm into up to 2.5 pF a varactor) holds a
  turning-on cell within 0.1% of its step after 1.66 us at tt and 2.30 us at slow. The
  crossing cells add loss for about 100 ns after a TEST edge. 128 clocks at the fastest
  tester clock give 2.56 us, which covers both.
- Resolution. At 50 MHz a code near 2.3 GHz counts about 5,900, so the count's
  uncertainty of one cycle at each gate edge is about 0.03 LSB on a step.

Dead and stopped DIVOUT
-----------------------

A stopped DIVOUT must never hang the sweep. If the acknowledge has not risen and fallen
again within 31 tester clocks of the gate closing, the code is flagged and the sweep goes
on. A DIVOUT that stops low never returns the gate, and one that stops high during the
gate holds the acknowledge high. Either way the code and every later dead code are
flagged, and FAIL_STEP names the step into the first dead code. An overflowing or too low
count is flagged the same way, so an overflow shows only as FAIL with FAIL_STEP at the
step into the first saturated code. No separate overflow flag leaves the block.

Verification
------------

`make testmode` runs the cocotb testbench on Icarus (`tests/testmode`). It plays DIVOUT at
the model's TEST-mode tank frequency over 8 for each SCODE (tultank/model_test_mode.json),
moving it with a time constant of 0.333 us after every code change and after TEST rises
(0.1% in 2.30 us, from code 15 before the TEST edge). For every case it checks that SCODE
steps through 0 to 15 in order, that every gate opens at least 2.5 us after its code,
that each stored count is within 3 of the tank's count (or flagged where DIVOUT is dead
or saturates), that DONE comes within 25,000 tester clocks, that FAIL and FAIL_STEP are
as expected, and that the same integer arithmetic in Python (tultank.testmode) gives the
same step. It prints `failures` (failed checks) and `steps` (codes checked over all
cases). The step limits are set from the model's unit steps as above.

.. list-table::
   :header-rows: 1

   * - Case
     - Corner, tester clock
     - Expected step
   * - Model banks
     - tt, slow and fast at 50 MHz. tt and fast at 10 MHz. tt with the short gate
     - none
   * - Step 0-1 or 14-15 is 0.6 LSB too large or too small
     - tt, 50 MHz
     - 1 or 15
   * - Step 0-1 or 14-15 is 0.4 LSB too large or too small
     - tt, 50 MHz
     - none
   * - Stuck bank (every code at code 0's frequency)
     - tt, 50 MHz
     - 1
   * - SCODE bit 1 stuck low
     - tt, 50 MHz
     - 2
   * - Reversed bank
     - tt, 50 MHz
     - 1
   * - Dead tank, DIVOUT free-running at 200 MHz
     - tt, 50 MHz
     - 1
   * - DIVOUT stopped from the start
     - tt, 50 MHz
     - 1
   * - DIVOUT stops high in the gate of code 7
     - tt, 50 MHz
     - 7
   * - Tester clock at 5 MHz, half the slowest, fast corner
     - fast, 5 MHz
     - 1 (overflow)

`make reset` runs `tests/reset` in Icarus. Every input but TEST is left unknown while
rst_n is low and after it rises, and the test counts the output ports (scode, done, fail,
fail_step) that hold an unknown bit in reset or 20 clocks after it. It prints `unknowns`
and fails on any.

The cosim bench (`benches/cosim.sp`, at tt) runs the RTL inside ngspice through d_cosim
and Icarus, with the short gate, driving SCODE of the transistor circuit in TEST mode
through 200 ohm and counting its DIVOUT. `benches/cosim_seq.sv` wraps the sequencer,
sets its settling wait to 32 clocks and its short gate to 64, and logs each stored
count. The tester clock runs at 1 GHz there, so that two codes fit in 260 ns of
transient, and each stored count is compared with the DIVOUT cycles of the same run
inside its gate (cosim.count_error, at most 2 counts, from the synchroniser's two to
three DIVOUT cycles at each end of the gate). At SCODE 0 and 1 the RTL stored 22 and 22
against 23.11 and 22.84 cycles (count_error 1.11, `signoff sim signoff/tultank.toml cosim`,
extracted core, 215 s on one core). The counter clears on the gate's first synchronised
cycle, so the counts sit about one below the cycles at every code, which leaves the
steps unchanged. The bank has not settled 32 ns after an SCODE change, which the row
does not need, because each count is judged against the cycles of its own gate.

`make flow` runs `flow/run_flow.py`, which calls the kit's stock OpenROAD flow for
ihp-sg13g2 with `flow/config.mk` and writes everything under build/flow. The flow repairs
at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate
(`flow/constraint.sdc`), DIVOUT at 417.5 MHz and the tester clock at 50 MHz. The two
clocks are asynchronous to each other, because the only paths between them are the
synchronisers and the count bus, which is read after it has stopped. The script then
times the routed block with its extracted parasitics at one corner at a time, and runs
the kit's DRC deck on the routed GDS with density left out, since density is judged on
the whole chip after fill. It prints `setup_slack_ns` and `hold_slack_ns` (worst of the
two corners) and `violations` (detailed-route violations plus the kit's DRC errors). Note
that the stock flow's `make lvs` fails as installed, so the script runs no LVS.

Results
-------

Each figure below is from one run of the files as committed with this note. The testbench
played the model's TEST-mode frequencies (tultank/model_test_mode.json, written by
`make test-table` on the extractions of the three drawn blocks).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Command
   * - testmode.failures
     - at most 0
     - 0 (21 cases, all as expected)
     - `signoff sim signoff/tultank.toml testmode`
   * - testmode.steps
     - at least 16
     - 336
     - same
   * - reset.unknowns
     - at most 0
     - 0
     - `signoff sim signoff/tultank.toml reset`
   * - flow.setup_slack_ns
     - at least 0
     - 0.930 (slow; fast 1.799)
     - `signoff sim signoff/tultank.toml flow`
   * - flow.hold_slack_ns
     - at least 0
     - 0.112 (fast; slow 0.269)
     - same
   * - flow.violations
     - at most 0
     - 0 (0 after detailed routing, 0 from the kit's DRC deck)
     - same

The testbench took 41 s beside other simulations. The flow took 994 s on 8 shared
cores: about 7 minutes in the stock flow (4 of them in detailed routing) and about 10 in
the kit's DRC deck, most of it in the rules that run on one thread. The routed block has
5,338 cells (534 flip-flops) with 71,400 um2 of cell area in a die of 175,000 um2.

With the settling wait planted at 25 clocks (tests/faults/short_settle_wait.patch), every
gate at 50 MHz opens 0.5 us after its code and the testbench counts 303 failures.
