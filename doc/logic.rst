Timestamp logic
===============

The timestamp logic (``badtick_logic``) reads the channel's thermometer word and the chip's 12-bit Gray
count and forms a timestamp in 25 ps units. It runs on a 500 MHz clock (clk). The Gray count is captured
by STOP itself, word_valid is synchronised into the clk domain, and the word is encoded over five pipeline
stages before the timestamp register.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - in
     - 1
     - 500 MHz logic clock
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - therm
     - in
     - 48
     - thermometer word from the arbiters, held until the next STOP
   * - word_valid
     - in
     - 1
     - asynchronous, high from the latched word until the channel sees ack
   * - stop_out
     - in
     - 1
     - STOP from the channel, clocks the Gray capture register
   * - gray
     - in
     - 12
     - the chip's reference count in Gray code
   * - ack
     - out
     - 1
     - the word has been read
   * - ready
     - out
     - 1
     - low during the hold after reset, words are dropped while it is low
   * - ts_valid
     - out
     - 1
     - one clk cycle high with each kept word
   * - timestamp
     - out
     - 18
     - (40 x coarse - fine) mod 163840, 25 ps units
   * - overflow
     - out
     - 1
     - the word was all ones
   * - fine
     - out
     - 6
     - number of ones in the word
   * - coarse
     - out
     - 12
     - captured count in binary

Registers
---------

Words come at most once in 50 clk cycles, so every bank that loads only with a word or during the hold is
clocked through a kit clock gate (sg13g2_lgcp_1) whose enable is high exactly in the cycles in which the
bank loads. The synchroniser, the handshake and the valid bits see every clk edge.

.. list-table::
   :header-rows: 1

   * - Register
     - Clock
     - Enable
     - Contents
   * - gray_stop
     - rising stop_out
     -
     - Gray count at STOP
   * - valid_meta, valid_sync
     - clk
     -
     - word_valid synchroniser
   * - ack, read_valid
     - clk
     -
     - handshake, and a word read while ready is high
   * - stage_valid, ts_valid
     - clk
     -
     - valid bits of the encode stages and of the outputs
   * - hold_count, ready
     - hold_gate
     - ready low
     - ready hold
   * - therm_read, gray_read
     - read_gate
     - valid_sync high and ack low
     - read stage
   * - group_ones, stage_gray
     - stage1_gate
     - read_valid
     - stage 1
   * - pair_ones, stage_coarse[0]
     - stage2_gate
     - stage_valid[0]
     - stage 2
   * - quad_ones, five_low, stage_coarse[1]
     - stage3_gate
     - stage_valid[1]
     - stage 3
   * - sum_fine, five_high, five_lower, stage_coarse[2]
     - stage4_gate
     - stage_valid[2]
     - stage 4
   * - low_difference, high, high_less, stage_fine, stage_coarse[3]
     - stage5_gate
     - stage_valid[3]
     - stage 5
   * - timestamp, fine, coarse, overflow
     - output_gate
     - stage_valid[4]
     - outputs

A gated bank keeps its last word while its enable is low, and the next bank reads it only together with
its valid bit, so the ports behave as with every bank clocked by clk. Every register, the Gray capture
register included, is cleared by rst_n asynchronously, so no output is unknown after a reset.

Gray capture
------------

The chip's count changes 0.2 to 0.4 ns after each rising reference edge, and stop_out follows the edge
that became STOP by 0.5 to 1.1 ns. The count is therefore settled when stop_out rises, and the register
placed at the stop_out input holds the count of that edge. word_valid rises several ns after STOP and is
synchronised before the captured count is read, so the count crosses into the clk domain without a
synchroniser of its own.

Handshake
---------

word_valid passes two flip-flops on clk. At the first clk edge at which the synchronised level is high
and ack is low, the word and the captured count are registered and ack is set. The channel removes
word_valid when it sees ack, and ack is cleared at the first clk edge at which the synchronised level is
low. The channel re-arms after ack has fallen and the hit is low.

.. list-table::
   :header-rows: 1

   * - Event
     - clk edges after word_valid rises
   * - valid_meta high
     - 1
   * - valid_sync high
     - 2
   * - word read, ack rises
     - 3
   * - ts_valid and timestamp
     - 9
   * - ack falls
     - 3 after word_valid falls

ack rises on the read edge and not after the encode. The word is held in the read register by then, and
the next word cannot reach that register before the encode has finished, because the channel must first
see ack fall and take a new hit.

Ready hold
----------

ready is low after rst_n rises and goes high at the 64th clk edge after the release (128 reference
cycles), once both delay-locked loops have locked. This holds for a reset that stays low for at least 1 us
after vdd is within its range (datasheet, Power-up reset). After a shorter reset at power-up the loops can
stay unlocked, and ready still rises at the end of the hold. A word read while ready is low is acknowledged as
usual, so the channel never stalls, but it does not enter the encode and no ts_valid is given for it. The
hold is judged at the read edge.
A reset at any time clears the words in flight and restarts the hold.

Encoder and timestamp
---------------------

fine is the number of ones in the word. The drawn array's words carry up to two bubbles next to the
transition, and a count of ones gives the exact code for such a word, while a vote over three neighbours
does not. An all-zeros word is code 0. Only an all-ones word (48 ones) sets overflow, which is therefore
taken from fine, and it still gives a timestamp.

coarse is the captured count converted from Gray code to binary. The timestamp is 40 x coarse - fine,
and 163840 is added whenever that difference is negative, not only at coarse 0.

.. list-table::
   :header-rows: 1

   * - coarse
     - fine
     - timestamp
   * - 0
     - 1
     - 163839
   * - 1
     - 43
     - 163837
   * - 1
     - 40
     - 0
   * - 4095
     - 0
     - 163800

The encode is split so that no clk stage holds an adder wider than nine bits, because a wider one does
not fit the 2 ns cycle at the slow corner (1.08 V, 125 C) with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Stage
     - Ones count
     - Coarse and timestamp
   * - 1
     - eight groups of six bits
     - Gray prefix XOR over spans 1 and 2
   * - 2
     - four pair sums
     - prefix over spans 4 and 8, coarse in binary
   * - 3
     - two quad sums
     - lower seven bits of 5 x coarse (coarse + 4 x coarse) with their carry
   * - 4
     - fine
     - upper eight bits of 5 x coarse
   * - 5
     -
     - lower nine bits of 8 x (5 x coarse) - fine, and the upper nine bits as they are and less one
   * - output
     -
     - upper half chosen by the borrow, or the wrap

A negative difference d lies between -48 and -1, so its wrap d + 163840 is bit 17 over the low 15 bits
of d, and those are all ones above bit 8.

In the channel decks
--------------------

Both channel decks run this RTL in Icarus through ngspice's d_cosim, so the transistor runs see the logic's
own handshake timing. ``make cosim`` compiles it into ``build/cosim/`` with the kit's Verilog models of the standard cells
and two testbench modules:
``channel_logic``, which brings the pins in ports of at most 32 bits (the Icarus interface passes no more
a port), and ``gray_reference``, a count of the reference's rising edges in Gray code with 0.3 ns clock to
output. Every bridge switches at vdd/2 with a 10 ps delay, and d_cosim's own output delay is 10 ps.

Verification
------------

``tools/logic_model.py`` is the reference model. It writes the vector files in ``tests/cases/`` with the
expected outputs of every word and the fate of each (kept, dropped in the hold or by a reset after the
read, or lost to a reset before the read). ``benches/logic_tb.sv`` drives the logic from a model of the
channel with its delays, a Gray count on a 1 GHz reference with 0.2 to 0.4 ns clock to output, and
stop_out 0.5 to 1.1 ns after the edge. It compares every ts_valid word with the expected list, checks
that every dropped word was acknowledged and that ready rises exactly at the end of the hold, and checks
every output for X or Z around each reset. ``python3 tools/logic_bench.py`` compiles it with the kit's
Verilog models of the standard cells (under ``$PDK_ROOT``), runs it with both vector files and prints
``failures`` and ``unknown_outputs``.

.. list-table::
   :header-rows: 1

   * - Vector file
     - Contents
   * - logic_words
     - words in the hold and on both sides of its end, stop_out at both ends of its window, bubbles next
       to and far from the transition, all-zeros and all-ones words, counts 0, 1, 4094 and 4095, the wrap
       of the timestamp, back-to-back words and 150 random words
   * - logic_resets
     - a reset during the conversion, before the read, with ack and word_valid high, during the encode
       and during the re-arm, and a word in the hold reset during its encode
