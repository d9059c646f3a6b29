`timescale 1ns/1ps

module tune #(
  parameter int LOCK_PAIRS = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       decision,
  input  logic       clock_ok,
  output logic [8:0] code,
  output logic       locked,
  output logic       reset_m,
  output logic       integrate,
  output logic       strobe,
  output logic       probe
);

  localparam logic [8:0] START = 9'd256;
  localparam logic [8:0] TOP = 9'd511;

  typedef enum logic [1:0] {IDLE, SEARCH, TRACK} mode_t;

  logic reset_n;
  logic clock_good;
  logic lock_clear_n;

  mode_t mode;
  logic [3:0] step;
  logic [3:0] step_next;
  logic [8:0] trial;
  logic have_last;
  logic last;
  logic [3:0] pairs;

  logic frame_end;
  logic raise;
  logic agree;
  logic at_end;
  logic consistent;
  logic [8:0] moved;
  logic [8:0] searched;

  // reset: asserted at once, released on the clock
  tune_sync reset_sync (.clk(clk), .clear_n(rst_n & run), .d(1'b1), .q(reset_n));

  tune_sync clock_sync (.clk(clk), .clear_n(reset_n), .d(clock_ok), .q(clock_good));

  // clock_ok clears locked without a clock. The release is safe because locked's
  // next state stays 0 until clock_good has followed clock_ok up two edges later.
  assign lock_clear_n = reset_n & clock_ok;

  // frame counter and phases
  assign step_next = step + 4'd1;
  assign frame_end = step == 4'd15;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      step <= 4'd15;
      reset_m <= 1'b1;
      integrate <= 1'b0;
      strobe <= 1'b0;
    end else begin
      step <= step_next;
      reset_m <= step_next <= 4'd5;
      integrate <= step_next >= 4'd6 && step_next <= 4'd13;
      strobe <= step_next == 4'd14;
    end

  // reading of the frame that ends
  assign raise = !decision;
  assign agree = have_last && last == decision;
  assign at_end = raise ? code == TOP : code == 9'd0;
  assign consistent = have_last && decision == probe && last == !probe;
  assign moved = raise ? code + 9'd1 : code - 9'd1;
  assign searched = (decision ? code & ~trial : code) | (trial >> 1);

  // search and tracking
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      mode <= IDLE;
      code <= START;
      trial <= START;
      probe <= 1'b0;
      have_last <= 1'b0;
      last <= 1'b0;
      pairs <= 4'd0;
    end else if (frame_end) begin
      if (mode == IDLE)
        mode <= SEARCH;
      else
        probe <= !probe;

      if (!clock_good) begin
        have_last <= 1'b0;
        pairs <= 4'd0;
      end else if (mode == SEARCH) begin
        code <= searched;
        trial <= trial >> 1;
        if (trial[0])
          mode <= TRACK;
      end else if (mode == TRACK) begin
        if (agree && !at_end) begin
          code <= moved;
          have_last <= 1'b0;
          pairs <= 4'd0;
        end else begin
          have_last <= 1'b1;
          last <= decision;
          if (!consistent)
            pairs <= 4'd0;
          else if (pairs != LOCK_PAIRS[3:0])
            pairs <= pairs + 4'd1;
        end
      end
    end

  // lock flag
  always_ff @(posedge clk or negedge lock_clear_n)
    if (!lock_clear_n)
      locked <= 1'b0;
    else if (!clock_good)
      locked <= 1'b0;
    else if (frame_end && mode == TRACK) begin
      if (agree && !at_end)
        locked <= 1'b0;
      else if (consistent && pairs == LOCK_PAIRS[3:0] - 4'd1 && code != 9'd0 && code != TOP)
        locked <= 1'b1;
    end

endmodule
