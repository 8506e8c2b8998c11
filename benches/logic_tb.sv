`timescale 1ps / 1ps

module logic_tb;

  localparam int MAX_WORDS = 1024;
  localparam int MAX_RESETS = 64;
  localparam int STOP_WIDTH = 2000;
  localparam int CHECK_DELAY = 100;
  localparam int SAMPLE_DELAY = 10;
  localparam int FATE_KEEP = 0, FATE_DROP = 1, FATE_LOST = 2;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [47:0] therm = '0;
  logic        word_valid = 1'b0;
  logic        stop_out = 1'b0;
  logic [11:0] gray = '0;
  logic        ack, ready, ts_valid, overflow;
  logic [17:0] timestamp;
  logic [5:0]  fine;
  logic [11:0] coarse;

  badtick_logic dut (.*);

  // vectors
  longint clk_period, clk_first, ref_period, hit_lead, therm_settle, valid_delay;
  longint ack_to_fall, rearm, reset_rearm, end_time;
  int     hold_cycles;
  int     word_count = 0, reset_count = 0;
  longint word_edge[MAX_WORDS], word_stop_delay[MAX_WORDS];
  longint word_gray_delay[MAX_WORDS], word_gray_delay_next[MAX_WORDS];
  logic [47:0] word_therm[MAX_WORDS];
  int     word_fate[MAX_WORDS];
  int     expect_timestamp[MAX_WORDS], expect_fine[MAX_WORDS], expect_coarse[MAX_WORDS];
  int     expect_overflow[MAX_WORDS];
  longint reset_low[MAX_RESETS], reset_high[MAX_RESETS];

  // results
  int failures = 0;
  int unknown_outputs = 0;
  int word_raised[MAX_WORDS];
  int word_acked[MAX_WORDS];
  int kept[$];
  int outputs_seen = 0;

  function automatic void read_vectors(string path);
    int     file, fields;
    string  line, keyword, fate, extra;
    longint a, b, c, d, e, f, g, h, i;
    logic [47:0] word;
    int     stamp, code, count, flag;

    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open vectors %s", path);
      $fatal(1);
    end
    while ($fgets(line, file)) begin
      keyword = "";
      fields = $sscanf(line, "%s", keyword);
      if (fields < 1 || keyword.substr(0, 0) == "#") continue;
      if (keyword == "timing") begin
        fields = $sscanf(line, "%s %d %d %d %d %d %d %d %d %d %s", keyword, a, b, c, d, e, f, g, h, i, extra);
        if (fields != 10) bad_line(line);
        clk_period = a; clk_first = b; ref_period = c; hit_lead = d; therm_settle = e;
        valid_delay = f; ack_to_fall = g; rearm = h; reset_rearm = i;
      end else if (keyword == "hold") begin
        fields = $sscanf(line, "%s %d %s", keyword, hold_cycles, extra);
        if (fields != 2) bad_line(line);
      end else if (keyword == "reset") begin
        fields = $sscanf(line, "%s %d %d %s", keyword, a, b, extra);
        if (fields != 3 || reset_count == MAX_RESETS) bad_line(line);
        reset_low[reset_count] = a;
        reset_high[reset_count] = b;
        reset_count++;
      end else if (keyword == "word") begin
        fields = $sscanf(line, "%s %d %d %d %d %h %s %d %d %d %d %s", keyword, a, b, c, d, word, fate,
                         stamp, code, count, flag, extra);
        if (fields != 11 || $isunknown(word) || word_count == MAX_WORDS) bad_line(line);
        word_edge[word_count] = a;
        word_stop_delay[word_count] = b;
        word_gray_delay[word_count] = c;
        word_gray_delay_next[word_count] = d;
        word_therm[word_count] = word;
        expect_timestamp[word_count] = stamp;
        expect_fine[word_count] = code;
        expect_coarse[word_count] = count;
        expect_overflow[word_count] = flag;
        if (fate == "keep") word_fate[word_count] = FATE_KEEP;
        else if (fate == "drop") word_fate[word_count] = FATE_DROP;
        else if (fate == "lost") word_fate[word_count] = FATE_LOST;
        else bad_line(line);
        if (word_fate[word_count] == FATE_KEEP) kept.push_back(word_count);
        word_count++;
      end else if (keyword == "end") begin
        fields = $sscanf(line, "%s %d %s", keyword, end_time, extra);
        if (fields != 2) bad_line(line);
      end else begin
        bad_line(line);
      end
    end
    $fclose(file);
    if (clk_period == 0 || end_time == 0 || word_count == 0 || hold_cycles == 0) begin
      $display("error: vectors %s hold no timing, hold, end or word line", path);
      $fatal(1);
    end
  endfunction

  function automatic void bad_line(string line);
    $display("error: cannot read vector line %s", line);
    $fatal(1);
  endfunction

  function automatic logic [11:0] binary_to_gray(longint value);
    logic [11:0] bits;
    bits = value[11:0];
    return bits ^ (bits >> 1);
  endfunction

  // reset in the middle of a word: every output must be known
  task automatic check_known(string moment);
    if ($isunknown(ack)) report_unknown("ack", moment);
    if ($isunknown(ready)) report_unknown("ready", moment);
    if ($isunknown(ts_valid)) report_unknown("ts_valid", moment);
    if ($isunknown(timestamp)) report_unknown("timestamp", moment);
    if ($isunknown(overflow)) report_unknown("overflow", moment);
    if ($isunknown(fine)) report_unknown("fine", moment);
    if ($isunknown(coarse)) report_unknown("coarse", moment);
  endtask

  task automatic report_unknown(string name, string moment);
    unknown_outputs++;
    $display("unknown: %s %s at %0d ps", name, moment, $time);
  endtask

  // clocks
  task automatic run_clock();
    #(clk_first);
    forever begin
      clk = 1'b1;
      #(clk_period / 2);
      clk = 1'b0;
      #(clk_period / 2);
    end
  endtask

  // gray count of the reference, changing 200 to 400 ps after each rising edge
  task automatic run_reference();
    longint edge_index = 0;
    longint delay;
    int next = 0;
    forever begin
      edge_index++;
      #(edge_index * ref_period - $time);
      while (next < word_count && word_edge[next] + 1 < edge_index) next++;
      delay = 200 + (edge_index * 53) % 201;
      if (next < word_count && word_edge[next] == edge_index) delay = word_gray_delay[next];
      if (next < word_count && word_edge[next] + 1 == edge_index) delay = word_gray_delay_next[next];
      gray <= #(delay) binary_to_gray(edge_index);
    end
  endtask

  // resets
  task automatic run_resets();
    for (int k = 0; k < reset_count; k++) begin
      #(reset_low[k] - $time);
      rst_n = 1'b0;
      #(CHECK_DELAY);
      check_known("after reset");
      #(reset_high[k] - CHECK_DELAY - $time);
      check_known("before release");
      #(CHECK_DELAY);
      rst_n = 1'b1;
      #(3 * clk_period);
      check_known("after release");
    end
  endtask

  // channel
  logic   armed = 1'b0;
  int     generation = 0;
  int     flight = -1;

  always @(negedge rst_n) begin
    generation++;
    word_valid = 1'b0;
    armed = 1'b0;
    flight = -1;
  end

  always @(posedge rst_n) begin : rearm_after_reset
    int seen;
    seen = generation;
    #(reset_rearm);
    if (seen == generation) armed = 1'b1;
  end

  always @(posedge ack) begin : drop_valid
    int seen;
    if (rst_n === 1'b1) begin
      if (flight < 0 || word_valid !== 1'b1) begin
        failures++;
        $display("miss: ack without a word at %0d ps", $time);
      end else begin
        word_acked[flight] = 1;
      end
      seen = generation;
      #(ack_to_fall);
      if (seen == generation) word_valid = 1'b0;
    end
  end

  always @(negedge ack) begin : rearm_after_ack
    int seen;
    if (rst_n === 1'b1) begin
      seen = generation;
      #(rearm);
      if (seen == generation) begin
        armed = 1'b1;
        flight = -1;
      end
    end
  end

  task automatic run_channel();
    longint hit, stop;
    int seen;
    for (int i = 0; i < word_count; i++) begin
      stop = word_edge[i] * ref_period + word_stop_delay[i];
      hit = stop - hit_lead;
      if (hit < $time) begin
        failures++;
        $display("miss: word %0d comes before the previous word has finished", i);
      end else begin
        #(hit - $time);
      end
      if (!armed) begin
        failures++;
        $display("miss: word %0d finds the channel not armed", i);
        wait (armed);
      end
      armed = 1'b0;
      seen = generation;
      #(stop - $time);
      if (seen != generation) continue;

      // arbiters deciding behind STOP, then the settled word
      flight = i;
      stop_out = 1'b1;
      stop_out <= #(STOP_WIDTH) 1'b0;
      therm = ~word_therm[i] ^ 48'h5555_5555_5555;
      #(therm_settle);
      if (seen != generation) continue;
      therm = word_therm[i];
      #(valid_delay - therm_settle);
      if (seen != generation) continue;
      word_valid = 1'b1;
      word_raised[i] = 1;
    end
  endtask

  // outputs, sampled just after the clk edge so that a reset soon after it cannot hide the word
  always @(posedge clk) begin : compare
    int index;
    #(SAMPLE_DELAY);
    if (rst_n === 1'b1 && ts_valid !== 1'b0) begin
      if (ts_valid !== 1'b1) begin
        failures++;
        $display("miss: ts_valid unknown at %0d ps", $time);
      end else if (outputs_seen >= kept.size()) begin
        failures++;
        $display("miss: output %0d at %0d ps has no word (timestamp %0d)", outputs_seen, $time, timestamp);
        outputs_seen++;
      end else begin
        index = kept[outputs_seen];
        if (timestamp !== 18'(expect_timestamp[index]) || fine !== 6'(expect_fine[index])
            || coarse !== 12'(expect_coarse[index]) || overflow !== 1'(expect_overflow[index])) begin
          failures++;
          $display("miss: word %0d timestamp %0d fine %0d coarse %0d overflow %0d, expected %0d %0d %0d %0d",
                   index, timestamp, fine, coarse, overflow, expect_timestamp[index], expect_fine[index],
                   expect_coarse[index], expect_overflow[index]);
        end
        outputs_seen++;
      end
    end
  end

  // ready hold
  int  edges_since_release = 0;
  int  hold_failed = 0;

  always @(negedge rst_n) begin
    edges_since_release = 0;
    hold_failed = 0;
  end

  always @(posedge clk)
    if (rst_n === 1'b1) edges_since_release++;

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (ready !== (edges_since_release >= hold_cycles ? 1'b1 : 1'b0) && !hold_failed) begin
        failures++;
        hold_failed = 1;
        $display("miss: ready is %b at clk edge %0d after release", ready, edges_since_release);
      end
    end
  end

  // run
  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path)) begin
      $display("error: no +vectors= file");
      $fatal(1);
    end
    read_vectors(path);
    fork
      run_clock();
      run_reference();
      run_resets();
      run_channel();
    join_none
    #(end_time);

    for (int i = 0; i < word_count; i++) begin
      if (word_fate[i] != FATE_LOST && !word_acked[i]) begin
        failures++;
        $display("miss: word %0d was not acked", i);
      end
      if (word_fate[i] == FATE_LOST && word_acked[i]) begin
        failures++;
        $display("miss: word %0d was acked although a reset took it", i);
      end
    end
    if (outputs_seen < kept.size()) begin
      failures += kept.size() - outputs_seen;
      $display("miss: %0d of %0d kept words never came out", kept.size() - outputs_seen, kept.size());
    end
    check_known("at the end");

    $display("words = %0d", word_count);
    $display("outputs = %0d", outputs_seen);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
