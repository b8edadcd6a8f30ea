`timescale 1ns / 1ps

module loader_tb;

  localparam real VDD_ON = 3.3;
  localparam real VDD_DIP = 1.4;
  localparam real VDDL_ON = 1.8;
  localparam real TEMPERATURE = 27.0;
  localparam realtime PERIOD = 1000ns;
  localparam int STROBE_CLOCK = 18;
  localparam int SETTLE_CLOCKS = 20;
  localparam int RISE_LIMIT = 200;
  localparam int FALL_LIMIT = 50;
  localparam int CLOCK_LIMIT = 1000;

  // codes 1FH and 20H must move VREF the right way by at least 1 %, about four trim steps
  localparam real SMALLEST_MOVE = 0.01;

  logic       clk = 1'b0;
  real        vdd = 0.0;
  real        vddl = 0.0;
  real        temp = TEMPERATURE;
  real        vref;
  real        startup_us;
  logic       rstb;
  logic [5:0] code = 6'h1f;
  logic [5:0] nvm_data;
  logic       nvm_read;
  logic [5:0] trim;

  int         checks = 0;
  int         failures = 0;
  int         cycles = 0;
  int         reset_misses = 0;
  realtime    fall_delay = -1.0;
  realtime    last_release = -1.0;
  realtime    last_strobe = -1.0;

  trim_loader loader (
      .clk     (clk),
      .rst_n   (rstb),
      .nvm_data(nvm_data),
      .nvm_read(nvm_read),
      .trim    (trim)
  );

  nvm_model memory (
      .nvm_read(nvm_read),
      .code    (code),
      .nvm_data(nvm_data)
  );

  nitstay_model model (
      .vdd       (vdd),
      .vddl      (vddl),
      .temp      (temp),
      .trim      (trim),
      .vref      (vref),
      .rstb      (rstb),
      .startup_us(startup_us)
  );

  // clock edges stand off the 10 ns grid of the supply steps, so that a
  // release computed from a supply crossing never lands on a clock edge
  initial begin
    #333;
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // guard
  always @(posedge clk) begin
    cycles++;
    if (cycles > CLOCK_LIMIT) begin
      $display("timeout after %0d clocks", CLOCK_LIMIT);
      $finish;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("failed at %t: %s (rstb=%b trim=%h nvm_read=%b vdd=%.3f vref=%.4f)", $realtime, what, rstb,
               trim, nvm_read, vdd, vref);
    end
  endtask

  // supplies, in 10 ns steps
  task automatic ramp_vdd(input real target, input realtime duration);
    real start = vdd;
    int  steps = int'(duration / 10ns);
    for (int step = 1; step <= steps; step++) begin
      #10ns;
      vdd = start + (target - start) * step / steps;
    end
  endtask

  task automatic ramp_vddl(input real target, input realtime duration);
    real start = vddl;
    int  steps = int'(duration / 10ns);
    for (int step = 1; step <= steps; step++) begin
      #10ns;
      vddl = start + (target - start) * step / steps;
    end
  endtask

  task automatic dip();
    ramp_vdd(VDD_DIP, 2us);
    #10us;
    ramp_vdd(VDD_ON, 5us);
  endtask

  // event records
  always @(posedge rstb) last_release = $realtime;

  always @(posedge nvm_read) last_strobe = $realtime;

  // every fall of RSTB after the first release must clear the loader before the next clock edge
  always @(negedge rstb) begin
    if (last_release >= 0) begin
      #1ns;
      check(trim === 6'h00, "trim not cleared at once when RSTB fell");
      check(nvm_read === 1'b0, "read strobe not cleared at once when RSTB fell");
    end
  end

  // code 00H and no strobe through every reset, from the first clock edge
  always @(posedge clk) begin
    #1ns;
    if (rstb !== 1'b1 && (trim !== 6'h00 || nvm_read !== 1'b0)) reset_misses++;
  end

  task automatic wait_rstb(input logic level, input int limit, output bit seen);
    fork
      wait (rstb === level);
      repeat (limit) @(posedge clk);
    join_any
    disable fork;
    seen = rstb === level;
  endtask

  task automatic expect_release(input string phase, output bit seen);
    if (rstb === 1'b1) begin
      check(1'b0, $sformatf("%s: RSTB high before VDD had recovered", phase));
      seen = 1'b0;
      return;
    end
    wait_rstb(1'b1, RISE_LIMIT, seen);
    check(seen, $sformatf("%s: RSTB did not rise within %0d clocks", phase, RISE_LIMIT));
    check(reset_misses == 0, $sformatf("%s: trim or strobe not at rest on %0d clocks in reset", phase,
                                       reset_misses));
    reset_misses = 0;
  endtask

  // one release from the rise of RSTB to the latched code
  task automatic follow_load(input string phase, input logic [5:0] stored, output real untrimmed);
    bit early = 1'b0;
    bit held = 1'b1;

    check(trim === 6'h00, $sformatf("%s: trim not 00H at release", phase));
    for (int clock = 1; clock <= STROBE_CLOCK; clock++) begin
      @(posedge clk);
      #1ns;
      if (clock < STROBE_CLOCK && nvm_read !== 1'b0) early = 1'b1;
      if (trim !== 6'h00) held = 1'b0;
    end
    check(!early, $sformatf("%s: read strobe before the 16th clock after the synchroniser", phase));
    check(nvm_read === 1'b1, $sformatf("%s: no read strobe at the 16th clock after the synchroniser", phase));
    check(held, $sformatf("%s: trim left 00H before the read", phase));
    untrimmed = vref;

    @(posedge clk);
    #1ns;
    check(trim === stored && nvm_data === stored,
          $sformatf("%s: code %h not latched from the memory one clock after the strobe", phase, stored));
    check(nvm_read === 1'b0, $sformatf("%s: read strobe longer than one clock", phase));
  endtask

  // the loaded code stays, with no further read, while the model settles
  task automatic hold_code(input string phase, input logic [5:0] stored);
    bit held = 1'b1;
    repeat (SETTLE_CLOCKS) begin
      @(posedge clk);
      #1ns;
      if (trim !== stored || nvm_read !== 1'b0) held = 1'b0;
    end
    check(held, $sformatf("%s: code %h not held after the load", phase, stored));
  endtask

  task automatic load_and_hold(input string phase, input logic [5:0] stored, output real untrimmed,
                               output real trimmed);
    follow_load(phase, stored, untrimmed);
    hold_code(phase, stored);
    trimmed = vref;
  endtask

  // VDD dipped below the falling threshold so that RSTB falls in the middle of the given clock
  // after release; the model's delay from the start of a dip to the fall is taken from the
  // first brown-out
  task automatic interrupt_load(input string phase, input int clock, input bit in_read, output bit fell);
    realtime target;
    realtime fall;

    @(posedge clk);
    target = $realtime + (clock - 1) * PERIOD + PERIOD / 2;
    if (fall_delay < 0 || target - fall_delay <= $realtime) begin
      check(1'b0, $sformatf("%s: no dip can bring RSTB down on clock %0d (fall delay %t)", phase, clock,
                            fall_delay));
      fell = 1'b0;
      return;
    end
    #(target - fall_delay - $realtime);
    fork
      dip();
      begin
        wait_rstb(1'b0, FALL_LIMIT, fell);
        fall = $realtime;
      end
    join_any
    check(fell, $sformatf("%s: RSTB did not fall", phase));
    if (in_read)
      check(last_strobe > last_release && fall > last_strobe && fall < last_strobe + PERIOD,
            $sformatf("%s: RSTB did not fall while the read strobe was high", phase));
    else
      check(last_strobe < last_release && fall > last_release,
            $sformatf("%s: RSTB did not fall during the wait", phase));
    wait fork;
  endtask

  initial begin
    bit  seen;
    real untrimmed;
    real trimmed;

    $timeformat(-9, 1, " ns", 0);

    // power-up, VDDL first, VDD in 10 us, code 1FH
    #1us;
    ramp_vddl(VDDL_ON, 2us);
    #2us;
    ramp_vdd(VDD_ON, 10us);
    expect_release("power-up", seen);
    if (seen) begin
      load_and_hold("power-up 1FH", 6'h1f, untrimmed, trimmed);
      check(trimmed > untrimmed * (1.0 + SMALLEST_MOVE),
            $sformatf("power-up 1FH: VREF %.4f V at 00H did not rise with code 1FH (%.4f V)", untrimmed,
                      trimmed));
    end

    // brown-out, reload of a memory rewritten to 20H
    code = 6'h20;
    begin
      realtime start;
      start = $realtime;
      fork
        dip();
        begin
          wait_rstb(1'b0, FALL_LIMIT, seen);
          check(seen, "brown-out: RSTB did not fall below the falling threshold");
          if (seen) fall_delay = $realtime - start;
        end
      join
    end
    expect_release("brown-out", seen);
    if (seen) begin
      load_and_hold("brown-out 20H", 6'h20, untrimmed, trimmed);
      check(trimmed < untrimmed * (1.0 - SMALLEST_MOVE),
            $sformatf("brown-out 20H: VREF %.4f V at 00H did not fall with code 20H (%.4f V)", untrimmed,
                      trimmed));
    end

    // a second release during the wait
    code = 6'h0a;
    dip();
    expect_release("wait interrupted", seen);
    if (seen) interrupt_load("wait interrupted", 10, 1'b0, seen);
    if (seen) expect_release("after the wait", seen);
    if (seen) load_and_hold("after the wait 0AH", 6'h0a, untrimmed, trimmed);

    // a second release during the read
    code = 6'h15;
    dip();
    expect_release("read interrupted", seen);
    if (seen) interrupt_load("read interrupted", STROBE_CLOCK, 1'b1, seen);
    if (seen) expect_release("after the read", seen);
    if (seen) load_and_hold("after the read 15H", 6'h15, untrimmed, trimmed);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
