// Testbench top that clocks the sequencer and plays DIVOUT at a frequency set from Python.
`timescale 1ns / 1fs

module tultank_seq_harness;

  // STIMULUS
  logic        clk = 1'b0;
  logic        divout = 1'b0;
  logic        divout_run = 1'b0;
  logic        rst_n = 1'b0;
  logic        test = 1'b0;
  logic        gate_short = 1'b0;
  logic [3:0]  window = 4'd0;
  logic [19:0] step_low = 20'd1;
  logic [19:0] step_high = 20'hfffff;
  real         clock_half_ns = 10.0;
  real         divout_half_ns = 1.5;

  always #(clock_half_ns) clk = ~clk;

  always begin
    wait (divout_run);
    #(divout_half_ns);
    if (divout_run) divout = ~divout;
  end

  // SEQUENCER
  logic [3:0] scode, fail_step;
  logic       done, fail;

  tultank_seq dut (
    .clk, .rst_n, .test, .divout, .gate_short, .window, .step_low, .step_high,
    .scode, .done, .fail, .fail_step
  );

  // PROBES
  logic         gate;
  logic [15:0]  stored_bad;
  logic [255:0] stored_counts;

  assign gate       = dut.gate;
  assign stored_bad = dut.bad;

  for (genvar code = 0; code < 16; code++) begin : probe
    assign stored_counts[16 * code +: 16] = dut.counts[code];
  end

endmodule
