Test-mode sequencer
===================

The sequencer is not built yet. This note holds the rules that its RTL, its testbench
and its flow must follow when it is written. The circuit side is ready for it: TEST
swaps the electrode for the on-chip 300 fF reference and the bank drivers take SCODE.

Operation
---------

TEST starts a sweep of SCODE from 0 to 15. For each code the sequencer waits for the
oscillator to settle, opens a gate of 1024 tester clocks and counts DIVOUT cycles in
DIVOUT's own clock domain. The gate crosses into that domain through a two-flop
synchroniser, and the count is read back only after the counter has stopped.

A fixed capacitance step moves the frequency roughly as f^3, so equal count steps do
not mean equal capacitance steps. The sequencer keeps all 16 counts, forms a figure
proportional to 1/N^2 for each with a small sequential divider, and judges every step
against the mean step of codes 0 to 15. The outputs are DONE, FAIL and the first failing
step.

Rules
-----

- Every signed step of 1/N^2 is also checked against programmed absolute lower and
  upper limits, with the lower limit above zero. A bank whose select is stuck gives
  steps near zero, and a bank of reversed polarity gives uniform negative steps; a
  check against the mean step alone passes both.
- A dead tank must fail. An AC-coupled CML divide-by-2 can run free with no input, so
  DIVOUT may keep toggling at a frequency that does not depend on the code. The
  absolute step limits above catch this, and so must a stopped DIVOUT, which gives a
  flagged step and never a hung sequence.
- The counter is wide enough for the slowest supported tester clock. At 20 MHz a gate
  of 1024 clocks lasts 51.2 us, and code 0 at 2.72 GHz then gives 17,408 DIVOUT cycles,
  which wraps a 14-bit counter. The port table states the slowest tester clock, the
  counter saturates, and an overflow is flagged as a failure.
- The testbench runs around the model and includes stuck-bank, reversed-bank and
  constant-frequency DIVOUT cases, and runs at both the slowest and the fastest tester
  clock.
- After every change of SCODE, and after TEST rises, the sequencer waits at least
  2.5 us before it opens the gate. The bank's channel bias (40 kohm into up to 2.5 pF a
  varactor) holds a turning-on cell within 0.1% of its step only after 1.66 us at tt and
  2.30 us at slow, and the wait also covers about 100 ns in which the crossing cells add
  loss. The port table gives the wait in tester clocks at the fastest tester clock.
- The absolute step limits come from the unit cell's step. One-cell benches of the kit's
  devices gave 65 to 84 fF across corners at 294 fF coupling; the committed cell, scaled
  to 0.9, steps by about 0.9 of that.
