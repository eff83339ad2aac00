// Reset test of kimo_sequencer: counts unknown output bits from the first reset on

`timescale 1ns / 100ps

module kimo_sequencer_reset_tb;

  localparam int MAX_CLOCKS   = 200_000;
  localparam int REPORT_LIMIT = 20;

  // Every input starts undriven (X), so the first reset has to win over unknown inputs.
  logic       clk;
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

  kimo_sequencer dut (.*);

  // clock on a 50 ns grid, inputs move between edges
  logic clock_on = 1'b0;

  always begin
    #50;
    if (clock_on) clk = ~clk;
  end

  initial begin
    #(100.0 * MAX_CLOCKS);
    $fatal(1, "reset test did not finish within %0d clock periods", MAX_CLOCKS);
  end

  // unknown outputs, every 10 ns once rst_n has first been asserted
  logic armed = 1'b0;
  int   samples = 0;
  int   unknown_outputs = 0;
  string where = "power-up";

  initial begin
    $timeformat(-9, 1, " ns", 0);
    wait (armed);
    #2.5;
    forever begin
      logic [11:0] outputs;
      outputs = {code, iso, cs, strobe, done};
      samples++;
      for (int bit_index = 0; bit_index < 12; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_outputs++;
      if ($isunknown(outputs) && unknown_outputs <= REPORT_LIMIT)
        $display("unknown output at %0t (%s): code %b iso %b cs %b strobe %b done %b", $realtime,
                 where, code, iso, cs, strobe, done);
      #10;
    end
  end

  // stimulus steps
  task automatic clocks(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic stop_clock();
    @(negedge clk);
    #17;
    clock_on = 1'b0;
  endtask

  task automatic start_clock();
    if ($time % 50 == 0) #1;
    clock_on = 1'b1;
    @(negedge clk);
  endtask

  // A state missed with every output known means the test never ran there, so it ends the
  // test without a summary. Unknown outputs are counted instead, since they fail it anyway.
  int states_missed = 0;

  task automatic confirm(input logic reached, input string state);
    if (reached !== 1'b1) begin
      states_missed++;
      $display("state not reached: %s (code %b iso %b cs %b strobe %b done %b)", state, code, iso,
               cs, strobe, done);
    end
  endtask

  // states to reset from, as window clocks after the synchroniser (-2: test low, -1: one
  // edge into the synchroniser)
  localparam int STATES = 12;
  int    state_step[STATES] = '{-2, -1, 0, 55, 127, 128, 256, 383, 384, 502, 512, 600};
  string state_name[STATES] = '{"mission", "synchroniser", "window at code 0", "first strobe",
                                "end of the first window", "ramp at code 0", "ramp at code 128",
                                "ramp at code 255", "window at code 255", "second strobe",
                                "done", "done, held"};

  function automatic logic state_seen(input int state);
    case (state)
      0, 1:    return code === code_in && iso === iso_in && strobe === 1'b0 && done === 1'b0;
      2, 4:    return code === 8'd0 && iso === 1'b1 && strobe === 1'b0;
      3:       return code === 8'd0 && iso === 1'b1 && strobe === 1'b1;
      5:       return code === 8'd0 && iso === 1'b0;
      6:       return code === 8'd128 && iso === 1'b0;
      7:       return code === 8'd255 && iso === 1'b0 && done === 1'b0;
      8:       return code === 8'd255 && iso === 1'b1 && strobe === 1'b0;
      9:       return code === 8'd255 && iso === 1'b1 && strobe === 1'b1;
      default: return code === 8'd255 && iso === 1'b0 && done === 1'b1;
    endcase
  endfunction

  // From reset, bring the sequencer to a state, assert rst_n there with the clock running or
  // stopped, and release it with test high or low.
  task automatic reset_from(input int state, input bit running, input bit test_at_release);
    where = $sformatf("%s, clock %s", state_name[state], running ? "running" : "stopped");

    #13 rst_n = 1'b0;
    clocks(2);
    #13 rst_n = 1'b1;
    clocks(2);
    if (state_step[state] >= -1) begin
      #21 test = 1'b1;
      clocks(state_step[state] + 2);
    end
    confirm(state_seen(state), state_name[state]);

    if (running) begin
      #29 rst_n = 1'b0;
      clocks(3);
      #11 test = test_at_release;
      #9 rst_n = 1'b1;
    end else begin
      stop_clock();
      #200 rst_n = 1'b0;
      #300 test = test_at_release;
      #300 rst_n = 1'b1;
      #300 code_in = code_in + 8'd37;
      #300;
      start_clock();
    end

    where = $sformatf("after reset from %s, test %s", where, test_at_release ? "high" : "low");
    clocks(test_at_release ? 2 + 520 : 8);
    #7 test = 1'b0;
    clocks(2);
  endtask

  initial begin
    #5 rst_n = 1'b0;
    armed = 1'b1;
    #40;
    clk = 1'b0;
    clock_on = 1'b1;
    clocks(3);

    // reset held with known inputs
    #7;
    test    = 1'b0;
    code_in = 8'ha5;
    iso_in  = 1'b0;
    cs_in   = 1'b1;
    clocks(3);

    for (int state = 0; state < STATES; state++)
      for (int variant = 0; variant < 4; variant++)
        reset_from(state, variant[0], variant[1]);

    // test low with the clock stopped after done, then reset with the clock stopped
    where = "done, test low with the clock stopped";
    #21 test = 1'b1;
    clocks(2 + 512 + 4);
    confirm(state_seen(10), "done");
    stop_clock();
    #300 test = 1'b0;
    #300 rst_n = 1'b0;
    #300 rst_n = 1'b1;
    #300;
    start_clock();
    clocks(4);

    if (states_missed > 0 && unknown_outputs == 0)
      $fatal(1, "%0d states were not reached with every output known", states_missed);
    $display("%0d samples of the 12 output bits", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
