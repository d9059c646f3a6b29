`timescale 1ns/1ps

module tune_tb;

  localparam real PERIOD = 62.5;
  localparam real FRAME = 16 * PERIOD;
  localparam int LOCK_LIMIT_NS = 30000;

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic rst_n = 1'b0;
  logic run = 1'b1;
  logic decision = 1'b0;
  logic clock_ok = 1'b1;

  logic [8:0] code;
  logic locked;
  logic reset_m;
  logic integrate;
  logic strobe;
  logic probe;

  tune dut (.*);

  int failures = 0;
  int unknowns = 0;
  int frame_errors = 0;

  // master and comparator
  real target = 100.0;
  real noise = 0.0;
  real comparator_delay = 20.0;
  int stuck = -1;
  int seed = 17;
  real reading;

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  always @(posedge strobe)
    reading = code + (probe ? 0.5 : -0.5) + noise * $dist_normal(seed, 0, 1000) / 1000.0;

  always @(negedge strobe) begin
    #(comparator_delay);
    decision = stuck >= 0 ? stuck[0] : reading > target;
  end

  // unknown outputs
  always @(negedge clk)
    if ($time > 1 && ^{code, locked, reset_m, integrate, strobe, probe} === 1'bx) begin
      if (unknowns < 5)
        $display("unknown output at %0t: code %b locked %b reset_m %b integrate %b strobe %b probe %b",
                 $realtime, code, locked, reset_m, integrate, strobe, probe);
      unknowns++;
    end

  // frame timing, synchronised on the fall of strobe
  int step = -1;
  logic [8:0] last_code;
  logic last_probe;

  always @(negedge clk) begin
    if (!rst_n || !run) begin
      step = -1;
    end else begin
      if (step >= 0)
        step = (step + 1) % 16;
      if (step >= 0) begin
        if (reset_m !== (step <= 5) || integrate !== (step >= 6 && step <= 13) || strobe !== (step == 14))
          frame_errors++;
        if (step != 0 && code !== last_code)
          frame_errors++;
        if (probe !== (step == 0 ? !last_probe : last_probe))
          frame_errors++;
      end
      if (step < 0 && strobe)
        step = 14;
    end
    last_code = code;
    last_probe = probe;
  end

  task automatic check(input bit pass, input string what);
    if (!pass) begin
      failures++;
      $display("FAIL %0t: %s (code %0d, locked %b, target %.3f)", $time, what, code, locked, target);
    end
  endtask

  task automatic frames(input int count);
    repeat (count * 16) @(posedge clk);
  endtask

  task automatic restart(input real where);
    rst_n = 1'b0;
    target = where;
    #(3 * PERIOD);
    check(code == 9'd256 && !locked && reset_m && !integrate && !strobe && !probe, "outputs in reset");
    @(negedge clk);
    rst_n = 1'b1;
  endtask

  // time from now to locked, in ns; 0 if it never came within the limit
  task automatic wait_lock(output real elapsed);
    real start;
    start = $realtime;
    elapsed = 0;
    fork : wait_block
      begin
        @(posedge locked);
        elapsed = $realtime - start;
        disable wait_block;
      end
      begin
        #(LOCK_LIMIT_NS);
        disable wait_block;
      end
    join
  endtask

  function automatic int nearest(input real value);
    return $rtoi(value + 0.5);
  endfunction

  // the code and locked stay put over a number of frames
  task automatic hold(input int count, input string what);
    logic [8:0] held;
    int moves;
    int drops;
    held = code;
    moves = 0;
    drops = 0;
    repeat (count * 16) begin
      @(negedge clk);
      if (code !== held) moves++;
      if (locked !== 1'b1) drops++;
    end
    check(moves == 0 && drops == 0, $sformatf("%s: %0d code changes, %0d cycles unlocked", what, moves, drops));
  endtask

  task automatic lock_case(input real where, input string label);
    real elapsed;
    int expect_low;
    int expect_high;
    restart(where);
    wait_lock(elapsed);
    check(elapsed > 0, $sformatf("%s: lock within %0d ns", label, LOCK_LIMIT_NS));
    expect_low = nearest(where);
    expect_high = expect_low;
    if (where - $floor(where) == 0.5)
      expect_low = expect_high - 1;
    check(code >= expect_low && code <= expect_high, $sformatf("%s: nearest code", label));
    $display("lock %-14s target %8.3f  code %3d  frames %5.2f  time %6.2f us",
             label, where, code, elapsed / FRAME, elapsed / 1000.0);
    if (elapsed > 0)
      hold(64, label);
  endtask

  // a stuck comparator or a target beyond the range drives the code to one end
  task automatic stuck_case(input int level, input real where, input int expected, input string label);
    int lock_cycles;
    restart(where);
    stuck = level;
    lock_cycles = 0;
    repeat (60 * 16) begin
      @(negedge clk);
      if (locked !== 1'b0) lock_cycles++;
    end
    check(code == expected, $sformatf("%s: code at the end", label));
    check(lock_cycles == 0, $sformatf("%s: never locked (%0d cycles)", label, lock_cycles));
    $display("stuck %-13s code %3d  locked cycles %0d", label, code, lock_cycles);
    stuck = -1;
  endtask

  real elapsed;
  real start;
  logic [8:0] kept;
  int drift;

  initial begin
    $timeformat(-9, 1, " ns", 1);
    #(5 * PERIOD);

    // lock from reset, comparator without noise
    lock_case(28.3, "0.6 MHz");
    lock_case(27.8, "0.6 MHz");
    lock_case(87.0, "1.0 MHz");
    lock_case(87.2, "1.0 MHz");
    lock_case(86.7, "1.0 MHz");
    lock_case(300.1, "1.8 MHz");
    lock_case(299.6, "1.8 MHz");
    lock_case(2.3, "low end");
    lock_case(509.4, "high end");
    lock_case(255.5, "half code");
    lock_case(87.5, "half code");
    lock_case(28.5, "half code");
    lock_case(300.49, "near half");
    lock_case(300.51, "near half");
    lock_case(127.9, "carry");
    lock_case(383.2, "carry");

    // comparator noise and a late decision
    noise = 0.05;
    comparator_delay = 45.0;
    lock_case(87.25, "noisy");
    hold(200, "noisy, long hold");
    lock_case(300.7, "noisy");
    lock_case(28.25, "noisy");
    noise = 0.0;
    comparator_delay = 20.0;

    // a slowly moving target
    lock_case(87.2, "track");
    drift = 0;
    repeat (160) begin
      target = target + 1.0 / 16;
      @(posedge reset_m);
      if (code > target + 1.0 || code < target - 1.0) drift++;
    end
    repeat (160) begin
      target = target - 1.0 / 8;
      @(posedge reset_m);
      if (code > target + 1.0 || code < target - 1.0) drift++;
    end
    check(drift == 0, $sformatf("track: %0d frames more than a code from the target", drift));
    frames(30);
    check(code == nearest(target) && locked, "track: settles and locks");
    $display("track target %.3f code %3d locked %b frames off %0d", target, code, locked, drift);

    // tune rising without a reset
    rst_n = 1'b1;
    run = 1'b0;
    target = 150.3;
    frames(3);
    check(code == 9'd256 && !locked && reset_m && !integrate && !strobe && !probe, "run 0: outputs in reset");
    #(13.0);
    run = 1'b1;
    wait_lock(elapsed);
    check(elapsed > 0 && code == 150, "run rising: lock");
    $display("run rising: code %0d frames %5.2f", code, elapsed / FRAME);
    frames(4);
    #(7.0);
    run = 1'b0;
    #(2.0);
    check(!locked && code == 9'd256, "run falling: locked clears and the code resets");
    target = 420.6;
    frames(2);
    run = 1'b1;
    wait_lock(elapsed);
    check(elapsed > 0 && code == 421, "run again: searches again and locks");

    // reset while locked
    #(11.0);
    rst_n = 1'b0;
    #(2.0);
    check(!locked && code == 9'd256, "reset while locked");
    target = 60.8;
    frames(1);
    rst_n = 1'b1;
    wait_lock(elapsed);
    check(elapsed > 0 && code == 61, "reset while locked: relock");

    // stopped clock
    kept = code;
    frames(3);
    @(negedge clk);
    clock_on = 1'b0;
    #(1000.0);
    clock_ok = 1'b0;
    #(2.0);
    check(!locked, "stopped clock: locked clears at once");
    #(3000.0);
    check(code == kept && !locked, "stopped clock: code holds");
    clock_on = 1'b1;
    #(2000.0);
    check(code == kept && !locked, "clock back, clock_ok still 0: code holds");
    clock_ok = 1'b1;
    start = $realtime;
    wait_lock(elapsed);
    check(elapsed > 0 && code == kept, "clock_ok back: relock at the same code");
    $display("stopped clock: code %0d kept %0d, relock after %5.2f frames", code, kept, elapsed / FRAME);

    // clock_ok falling with the clock running, while the target moves
    #(23.0);
    clock_ok = 1'b0;
    #(2.0);
    check(!locked, "clock_ok falling: locked clears at once");
    target = target + 5.0;
    frames(20);
    check(code == kept && !locked, "clock_ok 0: code holds while the target moves");
    clock_ok = 1'b1;
    wait_lock(elapsed);
    check(elapsed > 0 && code == nearest(target), "clock_ok back: tracks and relocks");

    // comparator stuck while locked
    stuck = 1;
    frames(4);
    check(!locked, "stuck while locked: locked falls with the first move");
    stuck_case(1, 87.2, 0, "stuck high");
    stuck_case(0, 87.2, 511, "stuck low");
    stuck_case(-1, -4.0, 0, "below range");
    stuck_case(-1, 515.0, 511, "above range");
    stuck_case(-1, 511.2, 511, "at code 511");
    stuck_case(-1, 0.1, 0, "at code 0");

    check(frame_errors == 0, $sformatf("frame timing: %0d errors", frame_errors));
    check(unknowns == 0, $sformatf("unknown outputs: %0d cycles", unknowns));
    $display("frame_errors = %0d", frame_errors);
    $display("unknown_cycles = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
