`timescale 1ns/1ps

module tune_reset_tb;

  localparam real PERIOD = 62.5;

  // every input and register starts unknown
  logic clk;
  logic rst_n;
  logic run;
  logic decision;
  logic clock_ok;

  logic [8:0] code_pin;
  logic [8:0] code_run;
  logic [4:0] flags_pin;
  logic [4:0] flags_run;

  // one copy reset by rst_n, the other by run alone
  tune by_pin (
    .clk(clk), .rst_n(rst_n), .run(run), .decision(decision), .clock_ok(clock_ok),
    .code(code_pin), .locked(flags_pin[4]), .reset_m(flags_pin[3]), .integrate(flags_pin[2]),
    .strobe(flags_pin[1]), .probe(flags_pin[0])
  );

  tune by_run (
    .clk(clk), .rst_n(1'b1), .run(run), .decision(decision), .clock_ok(clock_ok),
    .code(code_run), .locked(flags_run[4]), .reset_m(flags_run[3]), .integrate(flags_run[2]),
    .strobe(flags_run[1]), .probe(flags_run[0])
  );

  int unknowns = 0;
  int samples = 0;
  logic armed = 1'b0;

  task automatic sample(input string where);
    samples++;
    if (^{code_pin, flags_pin, code_run, flags_run} === 1'bx) begin
      unknowns++;
      if (unknowns <= 5)
        $display("unknown after reset, %s, %0t: %b %b %b %b", where, $realtime,
                 code_pin, flags_pin, code_run, flags_run);
    end
  endtask

  always @(negedge clk)
    if (armed)
      sample("running");

  // comparator stand-in, target between codes 100 and 101
  always @(negedge flags_pin[1])
    #20 decision = code_pin + (flags_pin[0] ? 0.5 : -0.5) > 100.3;

  initial begin
    $timeformat(-9, 1, " ns", 1);
    #(3 * PERIOD);

    // reset with the clock stopped and the other inputs unknown
    rst_n = 1'b0;
    run = 1'b0;
    #5;
    sample("clock stopped");
    #(2 * PERIOD);
    sample("clock stopped");

    // clock running, still in reset
    clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = !clk;
    join_none
    armed = 1'b1;
    repeat (8) @(posedge clk);

    // release; clock_ok and decision become known only now
    clock_ok = 1'b1;
    decision = 1'b0;
    rst_n = 1'b1;
    repeat (4) @(posedge clk);
    run = 1'b1;
    repeat (40 * 16) @(posedge clk);

    armed = 1'b0;
    $display("samples = %0d", samples);
    $display("code %0d locked %b, code %0d locked %b", code_pin, flags_pin[4], code_run, flags_run[4]);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
