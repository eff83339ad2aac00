// Reference model of the kimo test sequence, for the sequencer testbench

`timescale 1ns / 100ps

module kimo_sequencer_ref (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [7:0] code_in,
    input  logic       iso_in,
    input  logic       cs_in,
    output logic [7:0] code,
    output logic       iso,
    output logic       cs,
    output logic       strobe,
    output logic       done,
    output logic       in_test,
    output int         step
);

  // sequence length in clocks
  localparam int SYNC_EDGES   = 2;
  localparam int WINDOW       = 128;
  localparam int RAMP         = 256;
  localparam int FIRST_RAMP   = WINDOW;
  localparam int SECOND_OPEN  = WINDOW + RAMP;
  localparam int FINISH       = 2 * WINDOW + RAMP;

  // Clock edges counted while test and rst_n are both high. The first two only fill the
  // synchroniser, and every later edge is one clock of the sequence. Dropping either input
  // clears the count at once, without a clock.
  int edges;

  always @(posedge clk or negedge rst_n or negedge test) begin
    if (!rst_n || !test) edges <= 0;
    else if (edges < SYNC_EDGES + FINISH) edges <= edges + 1;
  end

  assign in_test = rst_n && test && edges >= SYNC_EDGES;
  assign step    = in_test ? edges - SYNC_EDGES : -1;

  function automatic logic strobe_at(input int window_clock);
    return (window_clock >= 52 && window_clock <= 59) || (window_clock >= 116 && window_clock <= 123);
  endfunction

  // predicted outputs
  always_comb begin
    strobe = 1'b0;
    done   = 1'b0;
    cs     = 1'b0;
    if (!rst_n) begin
      code = 8'd0;
      iso  = 1'b1;
    end else if (!in_test) begin
      code = code_in;
      iso  = iso_in;
      cs   = cs_in && iso_in;
    end else if (step < FIRST_RAMP) begin
      code   = 8'd0;
      iso    = 1'b1;
      strobe = strobe_at(step);
    end else if (step < SECOND_OPEN) begin
      code = 8'(step - FIRST_RAMP);
      iso  = 1'b0;
    end else if (step < FINISH) begin
      code   = 8'd255;
      iso    = 1'b1;
      strobe = strobe_at(step - SECOND_OPEN);
    end else begin
      code = 8'd255;
      iso  = 1'b0;
      done = 1'b1;
    end
  end

endmodule
