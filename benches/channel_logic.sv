`timescale 1ns / 1ps

// d_cosim takes the pins port by port in this order, each port from its top bit down; Icarus passes at
// most 32 bits a port, so the word comes in two halves
module channel_logic (
    input  logic [4:0]  control,
    input  logic [23:0] therm_high,
    input  logic [23:0] therm_low,
    output logic [3:0]  flags,
    output logic [17:0] timestamp,
    output logic [5:0]  fine,
    output logic [11:0] coarse
);

  logic [11:0] gray;
  logic        reset_n = 1'b1;

  // d_cosim sets the inputs before the processes start, so a reset held from time zero would never
  // reach the registers as an edge; the logic takes the pin's level 1 ps later
  initial #0.001 reset_n = control[3];
  always @(control[3]) reset_n = control[3];

  gray_reference reference (
      .ref_clk(control[2]),
      .gray(gray)
  );

  badtick_logic logic_block (
      .clk(control[4]),
      .rst_n(reset_n),
      .word_valid(control[1]),
      .stop_out(control[0]),
      .therm({therm_high, therm_low}),
      .gray(gray),
      .ack(flags[3]),
      .ready(flags[2]),
      .ts_valid(flags[1]),
      .overflow(flags[0]),
      .timestamp(timestamp),
      .fine(fine),
      .coarse(coarse)
  );

endmodule
