module lorband_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] mode,
  output logic       en_bias,
  output logic       en_h,
  output logic       en_l,
  output logic       en_if,
  output logic       ready
);

  `include "lorband_waits.svh"

  localparam int BIAS_COUNT_WIDTH = $clog2(BIAS_WAIT_CYCLES);
  localparam int STEP_COUNT_WIDTH = $clog2(READY_WAIT_CYCLES > IF_WAIT_CYCLES ? READY_WAIT_CYCLES : IF_WAIT_CYCLES);

  localparam logic [BIAS_COUNT_WIDTH-1:0] BIAS_LOAD = BIAS_COUNT_WIDTH'(BIAS_WAIT_CYCLES - 1);
  localparam logic [STEP_COUNT_WIDTH-1:0] IF_LOAD = STEP_COUNT_WIDTH'(IF_WAIT_CYCLES - 1);
  localparam logic [STEP_COUNT_WIDTH-1:0] READY_LOAD = STEP_COUNT_WIDTH'(READY_WAIT_CYCLES - 1);

  // reset synchroniser: asserts at once, releases on the second clock
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // blocks that the requested mode wants
  logic want_bias, want_h, want_l, want_if;

  assign want_bias = enable;
  assign want_h = enable && mode[0];
  assign want_l = enable && mode[1];
  assign want_if = want_h && want_l;

  logic [BIAS_COUNT_WIDTH-1:0] bias_count;
  logic [STEP_COUNT_WIDTH-1:0] step_count;
  logic bias_settled, step_done, complete;

  assign bias_settled = en_bias && bias_count == '0;
  assign step_done = step_count == '0;
  assign complete = {en_bias, en_h, en_l, en_if} == {want_bias, want_h, want_l, want_if};

  // one step a clock: ready falls first and the bias last, then blocks turn on in order
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      en_bias <= 1'b0;
      en_h <= 1'b0;
      en_l <= 1'b0;
      en_if <= 1'b0;
      ready <= 1'b0;
      bias_count <= '0;
      step_count <= '0;
    end else begin
      if (bias_count != '0) bias_count <= bias_count - 1'b1;
      if (step_count != '0) step_count <= step_count - 1'b1;

      if (ready && !complete) begin
        ready <= 1'b0;
      end else if (en_if && !want_if) begin
        en_if <= 1'b0;
        step_count <= READY_LOAD;
      end else if ((en_h && !want_h) || (en_l && !want_l)) begin
        en_h <= en_h && want_h;
        en_l <= en_l && want_l;
        step_count <= READY_LOAD;
      end else if (en_bias && !want_bias) begin
        en_bias <= 1'b0;
      end else if (want_bias && !en_bias) begin
        en_bias <= 1'b1;
        bias_count <= BIAS_LOAD;
      end else if (bias_settled && step_done && ((want_h && !en_h) || (want_l && !en_l))) begin
        en_h <= want_h;
        en_l <= want_l;
        step_count <= want_if ? IF_LOAD : READY_LOAD;
      end else if (want_if && !en_if && en_h && en_l && step_done) begin
        en_if <= 1'b1;
        step_count <= READY_LOAD;
      end else if (enable && complete && bias_settled && step_done) begin
        ready <= 1'b1;
      end
    end
  end

endmodule
