`timescale 1ns / 1ps

module badtick_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [47:0] therm,
    input  logic        word_valid,
    input  logic        stop_out,
    input  logic [11:0] gray,
    output logic        ack,
    output logic        ready,
    output logic        ts_valid,
    output logic [17:0] timestamp,
    output logic        overflow,
    output logic [5:0]  fine,
    output logic [11:0] coarse
);

  localparam int HOLD_CYCLES = 64;

  // gray capture
  // The count is taken on STOP itself. word_valid comes several ns after STOP and passes the
  // synchroniser, so the captured count has long settled when the clk domain reads it.
  logic [11:0] gray_stop;

  always_ff @(posedge stop_out or negedge rst_n)
    if (!rst_n) gray_stop <= '0;
    else gray_stop <= gray;

  // word_valid synchroniser
  logic valid_meta, valid_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid_meta <= 1'b0;
      valid_sync <= 1'b0;
    end else begin
      valid_meta <= word_valid;
      valid_sync <= valid_meta;
    end

  // clock gates
  // Every bank that changes only with a word, or during the hold, runs on a clock of its own behind an
  // integrated gate, so it is clocked only in the cycles in which it loads. The enables are registered
  // on clk or formed from such registers.
  logic       read, holding;
  logic       read_valid;
  logic [4:0] stage_valid;
  logic       hold_clk, read_clk, output_clk;
  logic [4:0] stage_clk;

  sg13g2_lgcp_1 hold_gate (.GCLK(hold_clk), .CLK(clk), .GATE(holding));
  sg13g2_lgcp_1 read_gate (.GCLK(read_clk), .CLK(clk), .GATE(read));
  sg13g2_lgcp_1 stage1_gate (.GCLK(stage_clk[0]), .CLK(clk), .GATE(read_valid));
  sg13g2_lgcp_1 stage2_gate (.GCLK(stage_clk[1]), .CLK(clk), .GATE(stage_valid[0]));
  sg13g2_lgcp_1 stage3_gate (.GCLK(stage_clk[2]), .CLK(clk), .GATE(stage_valid[1]));
  sg13g2_lgcp_1 stage4_gate (.GCLK(stage_clk[3]), .CLK(clk), .GATE(stage_valid[2]));
  sg13g2_lgcp_1 stage5_gate (.GCLK(stage_clk[4]), .CLK(clk), .GATE(stage_valid[3]));
  sg13g2_lgcp_1 output_gate (.GCLK(output_clk), .CLK(clk), .GATE(stage_valid[4]));

  // ready hold
  logic [6:0] hold_count;

  assign holding = !ready;

  always_ff @(posedge hold_clk or negedge rst_n)
    if (!rst_n) begin
      hold_count <= '0;
      ready <= 1'b0;
    end else begin
      hold_count <= hold_count + 7'd1;
      if (hold_count == 7'(HOLD_CYCLES - 1)) ready <= 1'b1;
    end

  // read and handshake
  // ack rises on the read edge, since the word is registered by then. A word read in the hold is
  // acknowledged but never enters the encode, and every word in the encode carries its own valid bit,
  // so the channel may re-arm while the stages run.
  logic [47:0] therm_read;
  logic [11:0] gray_read;

  assign read = valid_sync && !ack;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ack <= 1'b0;
      read_valid <= 1'b0;
    end else begin
      read_valid <= read && ready;
      if (read) ack <= 1'b1;
      else if (ack && !valid_sync) ack <= 1'b0;
    end

  always_ff @(posedge read_clk or negedge rst_n)
    if (!rst_n) begin
      therm_read <= '0;
      gray_read <= '0;
    end else begin
      therm_read <= therm;
      gray_read <= gray_stop;
    end

  // encode
  // The encode runs over five clk stages after the read, none with an adder wider than nine bits, so
  // that every path fits a 2 ns cycle at the slow corner with a 5 % derate.
  logic [11:0] stage_gray;
  logic [11:0] stage_coarse[4];
  logic [2:0]  group_ones[8];
  logic [3:0]  pair_ones[4];
  logic [4:0]  quad_ones[2];
  logic [5:0]  sum_fine, stage_fine;
  logic [7:0]  five_low, five_high;
  logic [6:0]  five_lower;
  logic [9:0]  low_difference;
  logic [8:0]  high, high_less;

  function automatic logic [1:0] full_add(input logic a, input logic b, input logic c);
    return {(a & b) | (c & (a ^ b)), a ^ b ^ c};
  endfunction

  function automatic logic [2:0] ones6(input logic [5:0] bits);
    logic [1:0] low, upper;
    logic       carry;
    low = full_add(bits[0], bits[1], bits[2]);
    upper = full_add(bits[3], bits[4], bits[5]);
    carry = low[0] & upper[0];
    return {(low[1] & upper[1]) | (carry & (low[1] ^ upper[1])), low[1] ^ upper[1] ^ carry, low[0] ^ upper[0]};
  endfunction

  // Each binary bit is the XOR of the Gray bits from the top down to it, built as a prefix tree:
  // spans 1 and 2 in one stage, spans 4 and 8 in the next.
  function automatic logic [11:0] gray_prefix(input logic [11:0] code, input int first_span);
    logic [11:0] value;
    value = code;
    for (int span = first_span; span < 4 * first_span && span < 12; span *= 2)
      for (int i = 0; i < 12 - span; i++) value[i] = value[i] ^ value[i+span];
    return value;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) stage_valid <= '0;
    else stage_valid <= {stage_valid[3:0], read_valid};

  // group counts, prefix spans 1 and 2
  always_ff @(posedge stage_clk[0] or negedge rst_n)
    if (!rst_n) begin
      stage_gray <= '0;
      for (int g = 0; g < 8; g++) group_ones[g] <= '0;
    end else begin
      stage_gray <= gray_prefix(gray_read, 1);
      for (int g = 0; g < 8; g++) group_ones[g] <= ones6(therm_read[6*g+:6]);
    end

  // pair sums, prefix spans 4 and 8
  always_ff @(posedge stage_clk[1] or negedge rst_n)
    if (!rst_n) begin
      stage_coarse[0] <= '0;
      for (int k = 0; k < 4; k++) pair_ones[k] <= '0;
    end else begin
      stage_coarse[0] <= gray_prefix(stage_gray, 4);
      for (int k = 0; k < 4; k++) pair_ones[k] <= 4'(group_ones[2*k]) + 4'(group_ones[2*k+1]);
    end

  // quad sums, lower half of 5 x coarse
  always_ff @(posedge stage_clk[2] or negedge rst_n)
    if (!rst_n) begin
      stage_coarse[1] <= '0;
      for (int k = 0; k < 2; k++) quad_ones[k] <= '0;
      five_low <= '0;
    end else begin
      stage_coarse[1] <= stage_coarse[0];
      for (int k = 0; k < 2; k++) quad_ones[k] <= 5'(pair_ones[2*k]) + 5'(pair_ones[2*k+1]);
      five_low <= {1'b0, stage_coarse[0][6:0]} + {1'b0, stage_coarse[0][4:0], 2'b00};
    end

  // fine code, upper half of 5 x coarse
  always_ff @(posedge stage_clk[3] or negedge rst_n)
    if (!rst_n) begin
      stage_coarse[2] <= '0;
      sum_fine <= '0;
      five_high <= '0;
      five_lower <= '0;
    end else begin
      stage_coarse[2] <= stage_coarse[1];
      sum_fine <= 6'(quad_ones[0]) + 6'(quad_ones[1]);
      five_high <= 8'(stage_coarse[1][11:7]) + 8'(stage_coarse[1][11:5]) + 8'(five_low[7]);
      five_lower <= five_low[6:0];
    end

  // 40 x coarse - fine: the lower nine bits, and the upper nine for either borrow
  always_ff @(posedge stage_clk[4] or negedge rst_n)
    if (!rst_n) begin
      stage_coarse[3] <= '0;
      stage_fine <= '0;
      low_difference <= '0;
      high <= '0;
      high_less <= '0;
    end else begin
      stage_coarse[3] <= stage_coarse[2];
      stage_fine <= sum_fine;
      low_difference <= {1'b0, five_lower[5:0], 3'b000} - {4'b0, sum_fine};
      high <= {five_high, five_lower[6]};
      high_less <= {five_high, five_lower[6]} - 9'd1;
    end

  // timestamp
  // A negative difference d lies between -48 and -1, and d + 163840 is bit 17 over the low 15 bits of
  // d, which are all ones above bit 8. The word was all ones exactly when it counts 48 ones.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ts_valid <= 1'b0;
    else ts_valid <= stage_valid[4];

  always_ff @(posedge output_clk or negedge rst_n)
    if (!rst_n) begin
      timestamp <= '0;
      overflow <= 1'b0;
      fine <= '0;
      coarse <= '0;
    end else begin
      if (low_difference[9] && high == '0) timestamp <= {3'b100, 6'b111111, low_difference[8:0]};
      else if (low_difference[9]) timestamp <= {high_less, low_difference[8:0]};
      else timestamp <= {high, low_difference[8:0]};
      overflow <= stage_fine == 6'd48;
      fine <= stage_fine;
      coarse <= stage_coarse[3];
    end

endmodule
