// Sequencer top for ngspice co-simulation
`timescale 1ns/1ps

// The Icarus shim carries at most 32 bits per port, so the setup pins are narrowed
// (windows[10:0]) to fit every input into one 31-bit vector.
module sequencer_cosim (
  input  logic [30:0] pins_in,
  output logic [30:0] pins_out
);

  logic        clk;
  logic        rst_n;
  logic        clk_d;
  logic [3:0]  cnt;
  logic        start;
  logic [10:0] windows;
  logic [5:0]  code_first;
  logic [5:0]  code_last;
  logic        cke;
  logic        arm;
  logic        run;
  logic [5:0]  code;
  logic [19:0] count;
  logic        count_valid;
  logic        busy;

  assign {clk, rst_n, clk_d, cnt, start, windows, code_first, code_last} = pins_in;
  assign pins_out = {cke, arm, run, code, busy, count_valid, count};

  // Pulse reset once at start-up. The shim sets every input to 0 before the flops wait
  // on an edge, so a deck that holds RST_N low from 0 V would leave them unknown.
  logic power_on_n = 1'b1;

  initial begin
    #0.01 power_on_n = 1'b0;
    #0.01 power_on_n = 1'b1;
  end

  sequencer core (
    .clk(clk), .rst_n(rst_n & power_on_n), .clk_d(clk_d), .cnt(cnt),
    .windows({5'd0, windows}), .code_first(code_first), .code_last(code_last),
    .start(start), .cke(cke), .arm(arm), .run(run), .code(code), .count(count),
    .count_valid(count_valid), .busy(busy)
  );

endmodule
