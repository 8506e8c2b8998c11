`timescale 1ns / 1ps

module gray_reference (
    input  logic        ref_clk,
    output logic [11:0] gray
);

  localparam real CLOCK_TO_OUTPUT = 0.3;

  logic [11:0] count = '0;

  initial gray = '0;

  always @(posedge ref_clk) begin
    count <= count + 12'd1;
    gray <= #(CLOCK_TO_OUTPUT) (count + 12'd1) ^ ((count + 12'd1) >> 1);
  end

endmodule
