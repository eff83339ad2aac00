// Self-checking testbench of kimo_sequencer against kimo_sequencer_ref

`timescale 1ns / 100ps

module kimo_sequencer_tb;

  localparam int   RANDOM_ACTIONS = 6000;
  localparam int   MAX_CLOCKS     = 2_000_000;
  localparam int   DONE_STEP      = 512;
  localparam int   REPORT_LIMIT   = 20;
  localparam logic [31:0] SEED    = 32'h6b696d6f;

  typedef enum int {MISSION, SYNC, WINDOW_LOW, STROBE, RAMP, WINDOW_HIGH, DONE} phase_t;
  localparam int PHASES = 7;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       test;
  logic [7:0] code_in;
  logic       iso_in;
  logic       cs_in;

  logic [7:0] code;
  logic       iso;
  logic       cs;
  logic       strobe;
  logic       done;

  logic [7:0] expect_code;
  logic       expect_iso;
  logic       expect_cs;
  logic       expect_strobe;
  logic       expect_done;
  logic       ref_in_test;
  int         ref_step;

  kimo_sequencer dut (.*);

  kimo_sequencer_ref reference (
      .clk, .rst_n, .test, .code_in, .iso_in, .cs_in,
      .code   (expect_code),
      .iso    (expect_iso),
      .cs     (expect_cs),
      .strobe (expect_strobe),
      .done   (expect_done),
      .in_test(ref_in_test),
      .step   (ref_step)
  );

  // clock
  // Edges fall on multiples of 50 ns and every stimulus change falls between them, so no input
  // ever moves on a rising edge.
  logic clock_on = 1'b1;
  int   clocks_run = 0;

  always begin
    #50;
    if (clock_on) clk = ~clk;
  end

  always @(posedge clk) clocks_run++;

  // A stimulus bug that moved an input onto a running clock's edge would make the result
  // depend on event order, so it stops the bench.
  always @(rst_n, test, code_in, iso_in, cs_in)
    if (clock_on && $time > 0 && $time % 50 == 0) $fatal(1, "an input moved on a clock edge at %0t", $realtime);

  // Every clock period counts towards the limit, running or stopped, so a stimulus that
  // stalls ends here and prints no summary.
  initial begin
    #(100.0 * MAX_CLOCKS);
    $fatal(1, "bench did not finish within %0d clock periods", MAX_CLOCKS);
  end

  // xorshift32 stimulus
  logic [31:0] random_state = SEED;

  function automatic int pick(input int range);
    random_state = random_state ^ (random_state << 13);
    random_state = random_state ^ (random_state >> 17);
    random_state = random_state ^ (random_state << 5);
    return int'(random_state % range);
  endfunction

  // coverage of what was checked and found right
  bit mission_pair_seen[4];
  bit ramp_code_seen[256];
  bit window_clock_seen[2][128];
  bit reset_from[PHASES][2];
  bit test_low_stopped_from[PHASES];
  int done_checks = 0;
  int full_sequences = 0;

  int checks = 0;
  int failures = 0;

  function automatic string phase_name(input int phase);
    case (phase)
      MISSION:     return "mission";
      SYNC:        return "synchroniser";
      WINDOW_LOW:  return "window at code 0";
      STROBE:      return "strobe";
      RAMP:        return "ramp";
      WINDOW_HIGH: return "window at code 255";
      default:     return "done";
    endcase
  endfunction

  function automatic phase_t phase_now();
    if (!ref_in_test && rst_n && test) return SYNC;
    if (!ref_in_test) return MISSION;
    if (expect_strobe) return STROBE;
    if (ref_step < 128) return WINDOW_LOW;
    if (ref_step < 384) return RAMP;
    if (ref_step < 512) return WINDOW_HIGH;
    return DONE;
  endfunction

  // comparison every 10 ns, 2.5 ns clear of any edge or input change
  task automatic compare();
    checks++;
    if ({code, iso, cs, strobe, done} !==
        {expect_code, expect_iso, expect_cs, expect_strobe, expect_done}) begin
      failures++;
      if (failures <= REPORT_LIMIT)
        $display("mismatch at %0t, %s, step %0d: code %h iso %b cs %b strobe %b done %b, expected code %h iso %b cs %b strobe %b done %b",
                 $realtime, phase_name(phase_now()), ref_step, code, iso, cs, strobe, done,
                 expect_code, expect_iso, expect_cs, expect_strobe, expect_done);
      return;
    end

    if (rst_n && !ref_in_test) mission_pair_seen[{iso_in, cs_in}] = 1'b1;
    if (ref_in_test) begin
      if (ref_step < 128) window_clock_seen[0][ref_step] = 1'b1;
      else if (ref_step < 384) ramp_code_seen[code] = 1'b1;
      else if (ref_step < 512) window_clock_seen[1][ref_step - 384] = 1'b1;
      else done_checks++;
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    #2.5;
    forever begin
      compare();
      #10;
    end
  end

  // sequences run to done
  always @(posedge expect_done) full_sequences++;

  // stimulus steps
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  // into the low half of the clock, clear of both edges
  task automatic nudge();
    #(1 + pick(48));
  endtask

  // anywhere between two edges
  task automatic nudge_anywhere();
    if (pick(2) == 0) @(posedge clk);
    else @(negedge clk);
    #(1 + pick(48));
  endtask

  // test high or low for less than half a clock, so no edge sees it
  task automatic short_test_pulse();
    @(negedge clk);
    #(1 + pick(20));
    test = ~test;
    #(1 + pick(25));
    test = ~test;
  endtask

  task automatic off_grid_wait(input int delay);
    #(delay);
    if ($time % 50 == 0) #1;
  endtask

  task automatic stop_clock();
    @(negedge clk);
    nudge();
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    if ($time % 50 == 0) #1;
    clock_on = 1'b1;
    @(negedge clk);
  endtask

  task automatic mission_inputs();
    code_in = 8'(pick(256));
    iso_in  = 1'(pick(2));
    cs_in   = 1'(pick(2));
  endtask

  task automatic assert_reset();
    reset_from[phase_now()][clock_on] = 1'b1;
    rst_n = 1'b0;
  endtask

  task automatic drop_test();
    if (!clock_on) test_low_stopped_from[phase_now()] = 1'b1;
    test = 1'b0;
  endtask

  // clocks until the reference reaches a step (-1: one edge into the synchroniser); the
  // reference stops counting at done, so later steps are clocks after done
  task automatic run_to(input int target);
    int limit = 600;
    if (target < 0) begin
      clocks(1);
      return;
    end
    if (target > DONE_STEP) begin
      run_to(DONE_STEP);
      clocks(target - DONE_STEP);
      return;
    end
    while (!(ref_in_test && ref_step == target) && limit > 0) begin
      clocks(1);
      limit--;
    end
    if (limit == 0) $fatal(1, "the reference never reached step %0d", target);
  endtask

  task automatic start_test();
    nudge_anywhere();
    test = 1'b1;
  endtask

  task automatic end_test();
    nudge();
    drop_test();
    clocks(3);
  endtask

  // directed cases
  int targets[32] = '{-1, 0, 1, 51, 52, 55, 59, 60, 63, 64, 115, 116, 123, 124, 127, 128, 129,
                    200, 382, 383, 384, 385, 436, 443, 448, 500, 507, 510, 511, 512, 513, 600};

  task automatic directed();
    // mission, clock running
    repeat (64) begin
      clocks(1);
      nudge();
      mission_inputs();
    end

    // mission, clock stopped
    stop_clock();
    repeat (16) begin
      off_grid_wait(30 + pick(200));
      mission_inputs();
    end
    start_clock();

    // whole sequence while the controller keeps changing its inputs
    start_test();
    repeat (540) begin
      clocks(1);
      nudge();
      mission_inputs();
    end
    end_test();

    // whole sequence, then test low with the clock stopped
    start_test();
    clocks(530);
    stop_clock();
    off_grid_wait(400);
    drop_test();
    repeat (8) begin
      off_grid_wait(30 + pick(200));
      mission_inputs();
    end
    start_clock();
    clocks(5);

    // the tester stops the clock on a code and then resumes
    foreach (targets[index]) begin
      if (targets[index] < 0) continue;
      start_test();
      run_to(targets[index]);
      stop_clock();
      off_grid_wait(2000);
      start_clock();
      run_to(520);
      end_test();
    end

    // test low with the clock stopped, from every step
    foreach (targets[index]) begin
      start_test();
      run_to(targets[index]);
      stop_clock();
      off_grid_wait(300);
      drop_test();
      off_grid_wait(300);
      mission_inputs();
      off_grid_wait(300);
      start_clock();
      clocks(3);
    end

    // reset from every step, clock running
    foreach (targets[index]) begin
      start_test();
      run_to(targets[index]);
      nudge();
      mission_inputs();
      assert_reset();
      clocks(1 + pick(4));
      nudge();
      rst_n = 1'b1;
      run_to(5);
      end_test();
    end

    // reset from every step, clock stopped, released with test high and low
    foreach (targets[index]) begin
      start_test();
      run_to(targets[index]);
      stop_clock();
      off_grid_wait(200);
      assert_reset();
      off_grid_wait(200);
      mission_inputs();
      off_grid_wait(200);
      if (index % 2 == 1) test = 1'b0;
      off_grid_wait(200);
      rst_n = 1'b1;
      off_grid_wait(300);
      start_clock();
      clocks(4);
      end_test();
    end

    // reset in mission mode, running and stopped
    clocks(2);
    nudge();
    assert_reset();
    clocks(3);
    nudge();
    rst_n = 1'b1;
    stop_clock();
    assert_reset();
    off_grid_wait(300);
    rst_n = 1'b1;
    start_clock();

    // test pulses too short for the synchroniser
    repeat (8) begin
      clocks(2);
      short_test_pulse();
    end
    repeat (8) begin
      clocks(2);
      nudge();
      test = 1'b1;
      clocks(1);
      nudge();
      test = 1'b0;
    end

    // test dropped and raised again inside a sequence
    start_test();
    run_to(300);
    short_test_pulse();
    run_to(520);
    end_test();
  endtask

  // random actions
  task automatic random_actions(input int count);
    repeat (count) begin
      int action = pick(100);
      if (action < 40) begin
        repeat (1 + pick(8)) begin
          clocks(1);
          if (pick(2) == 0) begin
            nudge();
            mission_inputs();
          end
        end
      end else if (action < 55) begin
        clocks(50 + pick(550));
      end else if (action < 70) begin
        if (!test) begin
          nudge_anywhere();
          test = 1'b1;
        end else if (pick(4) == 0) begin
          nudge_anywhere();
          drop_test();
        end
      end else if (action < 78) begin
        nudge_anywhere();
        assert_reset();
        if (pick(2) == 0) begin
          nudge_anywhere();
        end else begin
          clocks(1 + pick(4));
          nudge();
        end
        rst_n = 1'b1;
      end else if (action < 92) begin
        stop_clock();
        repeat (1 + pick(4)) begin
          off_grid_wait(20 + pick(300));
          case (pick(4))
            0: mission_inputs();
            1: drop_test();
            2: test = 1'b1;
            3: assert_reset();
          endcase
          if (!rst_n && pick(2) == 0) begin
            off_grid_wait(20 + pick(300));
            rst_n = 1'b1;
          end
        end
        off_grid_wait(20 + pick(300));
        rst_n = 1'b1;
        start_clock();
      end else begin
        short_test_pulse();
      end
    end
  endtask

  // coverage holes count as failures, since a state never reached was never checked
  task automatic hole(input string what);
    failures++;
    $display("not checked: %s", what);
  endtask

  task automatic coverage();
    foreach (mission_pair_seen[pair])
      if (!mission_pair_seen[pair]) hole($sformatf("mission with iso_in %0d, cs_in %0d", pair[1], pair[0]));
    foreach (ramp_code_seen[value])
      if (!ramp_code_seen[value]) hole($sformatf("ramp code %0d", value));
    for (int window = 0; window < 2; window++)
      for (int clock = 0; clock < 128; clock++)
        if (!window_clock_seen[window][clock]) hole($sformatf("window %0d clock %0d", window + 1, clock));
    for (int phase = 0; phase < PHASES; phase++) begin
      for (int running = 0; running < 2; running++)
        if (!reset_from[phase][running])
          hole($sformatf("reset from %s, clock %s", phase_name(phase), running ? "running" : "stopped"));
      if (phase != MISSION && !test_low_stopped_from[phase])
        hole($sformatf("test low with the clock stopped from %s", phase_name(phase)));
    end
    if (done_checks == 0) hole("done");
    if (full_sequences < 10) hole($sformatf("only %0d sequences reached done", full_sequences));
  endtask

  initial begin
    rst_n   = 1'b0;
    test    = 1'b0;
    code_in = 8'h5a;
    iso_in  = 1'b1;
    cs_in   = 1'b0;
    clocks(3);
    nudge();
    rst_n = 1'b1;

    directed();
    random_actions(RANDOM_ACTIONS);
    end_test();
    clocks(2);

    coverage();
    $display("seed %h, %0d clocks, %0d samples, %0d sequences to done", SEED, clocks_run, checks,
             full_sequences);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
