// Test-mode sequencer that sweeps SCODE, counts DIVOUT over a tester-clock gate and judges every step.
module tultank_seq #(
    parameter int SETTLE_CLOCKS = 128,  // wait after TEST rises and after every SCODE change
    parameter int GATE_SHORT    = 256   // tester clocks of the short gate
) (
    input  logic        clk,        // tester clock
    input  logic        rst_n,
    input  logic        test,
    input  logic        divout,
    input  logic        gate_short,
    input  logic [3:0]  window,     // sixteenths of an LSB, 0 selects 8
    input  logic [19:0] step_low,
    input  logic [19:0] step_high,
    output logic [3:0]  scode,
    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_step
);

  // CONSTANTS
  // The settling wait is counted at the fastest tester clock (50 MHz), so 128 clocks give 2.56 us.
  // Only the mixed-signal bench shortens it and the short gate, to fit a transistor-level run.
  localparam int GATE_LONG     = 1024;
  localparam int DRAIN_LIMIT   = 31;
  localparam int SCALE_SHIFT   = 44;
  localparam int DIVIDE_BITS   = 48;

  // TESTER CLOCK RESET
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // DIVOUT DOMAIN
  // The divout flops take rst_n directly. The gate is low for the whole reset and for the
  // settling wait after it, so a late release can only leave them at their reset values.
  // The counter is four 4-bit groups, each stepped by a registered carry from the group
  // below, to run at 417.5 MHz. The upper groups lag by up to three DIVOUT cycles, so the
  // acknowledge returns the gate three cycles late and every carry has landed by its fall.
  logic        gate;
  logic        gate_meta, gate_divout;
  logic [3:0]  gate_delay;
  logic [3:0][3:0] group;
  logic [3:1]  carry;
  logic        overflow;
  logic [15:0] count;

  assign count = overflow ? 16'hffff : {group[3], group[2], group[1], group[0]};

  always_ff @(posedge divout or negedge rst_n)
    if (!rst_n) begin
      {gate_divout, gate_meta} <= 2'b00;
      gate_delay <= '0;
      group      <= '0;
      carry      <= '0;
      overflow   <= 1'b0;
    end else begin
      {gate_divout, gate_meta} <= {gate_meta, gate};
      gate_delay <= {gate_delay[2:0], gate_divout};
      if (gate_divout && !gate_delay[0]) begin
        group    <= '0;
        carry    <= '0;
        overflow <= 1'b0;
      end else begin
        if (gate_divout) group[0] <= group[0] + 4'd1;
        carry[1] <= gate_divout && group[0] == 4'hf;
        for (int i = 1; i < 3; i++) begin
          if (carry[i]) group[i] <= group[i] + 4'd1;
          carry[i + 1] <= carry[i] && group[i] == 4'hf;
        end
        if (carry[3]) begin
          if (group[3] == 4'hf) overflow <= 1'b1;
          else                  group[3] <= group[3] + 4'd1;
        end
      end
    end

  // GATE ACKNOWLEDGE
  logic ack_meta, ack, ack_last, ack_rose;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {ack_last, ack, ack_meta} <= 3'b000;
    else          {ack_last, ack, ack_meta} <= {ack, ack_meta, gate_delay[3]};

  // TEST INPUT
  logic test_meta, test_sync, test_last;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {test_last, test_sync, test_meta} <= 3'b000;
    else          {test_last, test_sync, test_meta} <= {test_sync, test_meta, test};

  // SEQUENCE
  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DRAIN, JUDGE, FINISHED} state_t;
  typedef enum logic [1:0] {LOAD, DIVIDE_SCALE, DIVIDE_COUNT, RESULT} judge_t;

  state_t      state;
  judge_t      judge;
  logic [3:0]  code;
  logic [10:0] timer;
  logic [15:0] counts [16];
  logic [15:0] bad;

  // Judging order: code 0, code 15 for the span, then codes 1 to 15 for the steps
  logic [4:0]  judge_index;
  logic [3:0]  judge_code;
  logic [15:0] divisor;
  logic [16:0] remainder;
  logic [47:0] quotient;
  logic [5:0]  divide_count;
  logic [24:0] ratio, ratio_first, ratio_last;
  logic signed [25:0] span;
  logic signed [31:0] window_span;

  assign judge_code = (judge_index == 5'd0) ? 4'd0 :
                      (judge_index == 5'd1) ? 4'd15 : 4'(judge_index - 5'd1);

  // Restoring division, one quotient bit a clock
  logic [16:0] remainder_shifted;
  logic [17:0] remainder_trial;

  assign ratio = bad[judge_code] ? 25'd0 : quotient[24:0];

  assign remainder_shifted = {remainder[15:0], quotient[47]};
  assign remainder_trial   = {1'b0, remainder_shifted} - {2'b00, divisor};

  // Step checks
  // A dead end code leaves no mean step, so only the absolute limits judge the steps then
  // and the first failing step points at the dead code.
  logic [3:0]         window_effective;
  logic signed [26:0] step;
  logic signed [31:0] step_error;
  logic [35:0]        step_error_scaled;
  logic [19:0]        low_effective;
  logic               step_flagged;
  logic signed [25:0] span_now;

  assign span_now          = $signed({1'b0, ratio}) - $signed({1'b0, ratio_first});
  assign window_effective  = (window == 4'd0) ? 4'd8 : window;
  assign low_effective     = (step_low == 20'd0) ? 20'd1 : step_low;
  assign step              = $signed({2'b00, ratio}) - $signed({2'b00, ratio_last});
  assign step_error        = 32'(step) * 32'sd15 - 32'(span);
  assign step_error_scaled = {(step_error < 0) ? 32'(-step_error) : 32'(step_error), 4'b0000};
  assign step_flagged      = bad[judge_code] || bad[judge_code - 4'd1] ||
                             (step < $signed({7'b0, low_effective})) ||
                             (step > $signed({7'b0, step_high})) ||
                             (!bad[0] && !bad[15] && $signed({1'b0, step_error_scaled}) > 37'(window_span));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state        <= IDLE;
      judge        <= LOAD;
      code         <= '0;
      timer        <= '0;
      gate         <= 1'b0;
      ack_rose     <= 1'b0;
      bad          <= '0;
      judge_index  <= '0;
      divisor      <= '0;
      remainder    <= '0;
      quotient     <= '0;
      divide_count <= '0;
      ratio_first  <= '0;
      ratio_last   <= '0;
      span         <= '0;
      window_span  <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
      fail_step    <= '0;
      for (int i = 0; i < 16; i++) counts[i] <= '0;
    end else if (!test_sync) begin
      state <= IDLE;
      code  <= '0;
      gate  <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (!test_last) begin
            state     <= SETTLE;
            code      <= '0;
            timer     <= 11'(SETTLE_CLOCKS - 1);
            bad       <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
            fail_step <= '0;
          end

        SETTLE:
          if (timer == '0) begin
            state    <= COUNT;
            gate     <= 1'b1;
            ack_rose <= 1'b0;
            timer    <= gate_short ? 11'(GATE_SHORT - 1) : 11'(GATE_LONG - 1);
          end else
            timer <= timer - 11'd1;

        COUNT: begin
          if (ack && !ack_last) ack_rose <= 1'b1;
          if (timer == '0) begin
            state <= DRAIN;
            gate  <= 1'b0;
            timer <= 11'(DRAIN_LIMIT);
          end else
            timer <= timer - 11'd1;
        end

        // The count crosses as a bus. It is read only once the acknowledge has risen and
        // fallen again, so the counter has stopped at least one tester clock earlier.
        DRAIN: begin
          if (ack && !ack_last) ack_rose <= 1'b1;
          if ((ack_rose && !ack) || timer == '0) begin
            counts[code] <= count;
            bad[code]    <= !(ack_rose && !ack) || overflow || count[15:10] == 6'd0;
            if (code == 4'd15) begin
              state       <= JUDGE;
              judge       <= LOAD;
              judge_index <= '0;
            end else begin
              state <= SETTLE;
              code  <= code + 4'd1;
              timer <= 11'(SETTLE_CLOCKS - 1);
            end
          end else
            timer <= timer - 11'd1;
        end

        JUDGE:
          case (judge)
            LOAD: begin
              divisor      <= counts[judge_code];
              remainder    <= '0;
              quotient     <= 48'd1 << SCALE_SHIFT;
              divide_count <= 6'(DIVIDE_BITS - 1);
              if (bad[judge_code]) judge <= RESULT;
              else                 judge <= DIVIDE_SCALE;
            end

            DIVIDE_SCALE, DIVIDE_COUNT: begin
              if (remainder_trial[17]) begin
                remainder <= remainder_shifted;
                quotient  <= {quotient[46:0], 1'b0};
              end else begin
                remainder <= remainder_trial[16:0];
                quotient  <= {quotient[46:0], 1'b1};
              end
              divide_count <= divide_count - 6'd1;
              if (divide_count == '0) begin
                if (judge == DIVIDE_SCALE) begin
                  judge        <= DIVIDE_COUNT;
                  remainder    <= '0;
                  divide_count <= 6'(DIVIDE_BITS - 1);
                end else
                  judge <= RESULT;
              end
            end

            RESULT: begin
              judge       <= LOAD;
              judge_index <= judge_index + 5'd1;
              case (judge_index)
                5'd0: begin
                  ratio_first <= ratio;
                  ratio_last  <= ratio;
                end
                5'd1: begin
                  span        <= span_now;
                  window_span <= 32'(span_now * $signed({1'b0, window_effective}));
                end
                default: begin
                  ratio_last <= ratio;
                  if (step_flagged && !fail) begin
                    fail      <= 1'b1;
                    fail_step <= judge_code;
                  end
                  if (judge_index == 5'd16) begin
                    state <= FINISHED;
                    done  <= 1'b1;
                  end
                end
              endcase
            end
          endcase

        FINISHED: ;
        default: state <= IDLE;
      endcase
    end

  assign scode = code;

endmodule
