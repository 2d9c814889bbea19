// Mixed-signal wrapper that lets ngspice's d_cosim drive tultank_seq and logs each stored count.
`timescale 1ps / 1ps
module cosim_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       divout,
    output logic [3:0] scode,
    output logic       gate
);

  logic done, fail;
  logic [3:0] fail_step;

  // A 32-clock wait and a 64-clock gate at the bench's 1 GHz clock put two codes in 260 ns of transient.
  tultank_seq #(
      .SETTLE_CLOCKS(32),
      .GATE_SHORT   (64)
  ) sequencer (
      .clk       (clk),
      .rst_n     (rst_n),
      .test      (test),
      .divout    (divout),
      .gate_short(1'b1),
      .window    (4'd0),
      .step_low  (20'd0),
      .step_high (20'hfffff),
      .scode     (scode),
      .done      (done),
      .fail      (fail),
      .fail_step (fail_step)
  );

  assign gate = sequencer.gate;

  // COUNT LOG
  // A code's count is stored on the clock edge that moves to the next code.
  integer log_file;
  logic [3:0] last_code = 4'd0;

  initial log_file = $fopen("counts.txt", "w");

  always @(negedge clk)
    if (scode != last_code) begin
      $fwrite(log_file, "%0d %0d\n", last_code, sequencer.counts[last_code]);
      $fflush(log_file);
      last_code <= scode;
    end

endmodule
