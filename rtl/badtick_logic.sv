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
  localparam logic [18:0] WRAP = 19'd163840;

  // gray capture
  // The count is taken on STOP itself, not in the clk domain: word_valid arrives several ns after
  // STOP and passes the synchroniser, so the captured count has long settled when it is read.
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

  // ready hold
  logic [6:0] hold_count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold_count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      hold_count <= hold_count + 7'd1;
      if (hold_count == 7'(HOLD_CYCLES - 1)) ready <= 1'b1;
    end

  // read and handshake
  // ack rises on the read edge, since the word is registered by then; the channel can re-arm while
  // the encode runs, and the next word cannot reach the read register before the encode is done.
  logic        read;
  logic        read_valid, read_keep;
  logic [47:0] therm_read;
  logic [11:0] gray_read;

  assign read = valid_sync && !ack;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ack <= 1'b0;
      read_valid <= 1'b0;
      read_keep <= 1'b0;
      therm_read <= '0;
      gray_read <= '0;
    end else begin
      read_valid <= read;
      if (read) begin
        ack <= 1'b1;
        read_keep <= ready;
        therm_read <= therm;
        gray_read <= gray_stop;
      end else if (ack && !valid_sync) begin
        ack <= 1'b0;
      end
    end

  // encode, first stage
  logic        count_valid, count_keep, count_full;
  logic [2:0]  group_ones[8];
  logic [11:0] count_binary;

  function automatic logic [2:0] ones6(input logic [5:0] bits);
    logic [2:0] sum;
    sum = '0;
    for (int i = 0; i < 6; i++) sum = sum + 3'(bits[i]);
    return sum;
  endfunction

  function automatic logic [11:0] gray_to_binary(input logic [11:0] code);
    logic [11:0] value;
    value[11] = code[11];
    for (int i = 10; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_valid <= 1'b0;
      count_keep <= 1'b0;
      count_full <= 1'b0;
      count_binary <= '0;
      for (int g = 0; g < 8; g++) group_ones[g] <= '0;
    end else begin
      count_valid <= read_valid;
      if (read_valid) begin
        count_keep <= read_keep;
        count_full <= &therm_read;
        count_binary <= gray_to_binary(gray_read);
        for (int g = 0; g < 8; g++) group_ones[g] <= ones6(therm_read[6*g+:6]);
      end
    end

  // encode, second stage
  logic        sum_valid, sum_keep, sum_full;
  logic [5:0]  sum_fine;
  logic [11:0] sum_coarse;
  logic [17:0] sum_scaled;
  logic [5:0]  ones_total;

  always_comb begin
    ones_total = '0;
    for (int g = 0; g < 8; g++) ones_total = ones_total + 6'(group_ones[g]);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sum_valid <= 1'b0;
      sum_keep <= 1'b0;
      sum_full <= 1'b0;
      sum_fine <= '0;
      sum_coarse <= '0;
      sum_scaled <= '0;
    end else begin
      sum_valid <= count_valid;
      if (count_valid) begin
        sum_keep <= count_keep;
        sum_full <= count_full;
        sum_fine <= ones_total;
        sum_coarse <= count_binary;
        sum_scaled <= {1'b0, count_binary, 5'b0} + {3'b0, count_binary, 3'b0};
      end
    end

  // timestamp
  logic [18:0] difference;

  assign difference = {1'b0, sum_scaled} - {13'b0, sum_fine};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ts_valid <= 1'b0;
      timestamp <= '0;
      overflow <= 1'b0;
      fine <= '0;
      coarse <= '0;
    end else begin
      ts_valid <= sum_valid && sum_keep;
      if (sum_valid && sum_keep) begin
        timestamp <= difference[18] ? 18'(difference + WRAP) : difference[17:0];
        overflow <= sum_full;
        fine <= sum_fine;
        coarse <= sum_coarse;
      end
    end

endmodule
