// Reset test that counts the sequencer's outputs left unknown by reset.
`timescale 1ns / 1ps

module tultank_seq_reset_test;

  logic        clk = 1'b0;
  logic        divout = 1'b0;
  logic        rst_n = 1'bx;
  logic        test = 1'bx;
  logic        gate_short = 1'bx;
  logic [3:0]  window = 'x;
  logic [19:0] step_low = 'x;
  logic [19:0] step_high = 'x;
  logic [3:0]  scode, fail_step;
  logic        done, fail;

  always #10 clk = ~clk;
  always #1.3 divout = ~divout;

  tultank_seq dut (
    .clk, .rst_n, .test, .divout, .gate_short, .window, .step_low, .step_high,
    .scode, .done, .fail, .fail_step
  );

  // OUTPUT CHECK
  int unknowns = 0;
  logic [3:0] unknown_ports = '0;

  task automatic sample(input string when);
    logic [3:0] now;
    now = {$isunknown(scode), $isunknown(done), $isunknown(fail), $isunknown(fail_step)};
    if (now != 0)
      $display("unknown outputs %s: scode %b done %b fail %b fail_step %b", when, scode, done, fail, fail_step);
    unknown_ports |= now;
  endtask

  // Inputs other than TEST stay unknown throughout, since nothing may need them while idle
  initial begin
    #35 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #1 sample("in reset");
    test = 1'b0;
    repeat (2) @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 sample("after reset");
    unknowns = $countones(unknown_ports);
    $display("unknowns = %0d", unknowns);
    if (unknowns != 0) $fatal(1, "outputs unknown after reset");
    $finish;
  end

endmodule
