`timescale 1ns/1ps

// bk_ctrl against the behavioural macro at 50 MHz

// The bench's cycle arithmetic mixes int, longint and narrow logic on purpose; Verilator's width warnings are off
// for this file only, so that the RTL and the model keep them.
/* verilator lint_off WIDTHEXPAND */
/* verilator lint_off WIDTHTRUNC */

module tb_bk_ctrl;
  import bk_macro_data::*;

  localparam longint  PERIOD = 20;
  localparam realtime SETTLE_NS = 10.0e6;
  localparam int      WAKE_SETTLED = 550_000;
  localparam int      WAKE_SHORT = 400_000;
  localparam int      WIDEST_GAP = (1 << 24) - 1;
  localparam int      MESSAGE_LIMIT = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        raw = 1'b0;
  logic [21:0] wake_cycles = '0;
  logic [23:0] gap_cycles = '0;
  logic        en, re;
  logic [3:0]  ra;
  logic [15:0] q;
  logic [15:0] id_word;
  logic [3:0]  id_row;
  logic        id_valid, busy, done;

  bk_ctrl dut (.*);

  bk_macro_model macro (.en(en), .clk(clk), .re(re), .ra(ra), .q(q));

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;
  int messages = 0;

  task automatic fail(input string text);
    failures++;
    if (messages < MESSAGE_LIMIT)
      $display("FAIL at %0t: %s", $time, text);
    messages++;
  endtask

  // Rising edges are numbered from 1 and the number is taken from the time, so that nothing counts them. Reads
  // are logged on the rising edge where the macro latches them, and the controller's registered outputs half a
  // cycle after the edge that set them.
  function automatic longint cycle();
    return ($time + PERIOD / 2) / PERIOD;
  endfunction

  longint read_cycle [$];
  int     read_row [$];
  longint word_cycle [$];
  int     word_row [$];
  logic [15:0] word_value [$];
  longint done_cycle [$];
  int     reads_logged = 0;
  int     state_errors = 0;

  always @(posedge clk)
    if (re !== 1'b0) begin
      if (re !== 1'b1)
        state_errors++;
      read_cycle.push_back(cycle());
      read_row.push_back(ra);
      reads_logged++;
    end

  always @(negedge clk)
    if ({id_valid, done} !== 2'b00) begin
      if (^{id_valid, done} === 1'bx)
        state_errors++;
      if (id_valid === 1'b1) begin
        word_cycle.push_back(cycle());
        word_row.push_back(id_row);
        word_value.push_back(id_word);
      end
      if (done === 1'b1)
        done_cycle.push_back(cycle());
    end

  task automatic restart();
    @(negedge clk);
    rst_n = 1'b0;
    start = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    read_cycle.delete();
    reads_logged = 0;
    read_row.delete();
    word_cycle.delete();
    word_row.delete();
    word_value.delete();
    done_cycle.delete();
  endtask

  // start is raised after a falling edge, so the controller takes it on the next rising edge, returned here
  task automatic pulse_start(input logic raw_mode, input int wake, input int gap, output longint start_cycle);
    raw = raw_mode;
    wake_cycles = wake;
    gap_cycles = gap;
    start = 1'b1;
    start_cycle = cycle() + 1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // read k of row r is decided on rising edge start + wake + 1 + r (4 gap + 5) + k (gap + 1), voted;
  // r in raw mode; the macro latches it one edge later
  function automatic longint decided(input longint start_cycle, input int wake, input int gap,
                                     input logic raw_mode, input int row, input int pass);
    if (raw_mode)
      return start_cycle + wake + 1 + row;
    return start_cycle + wake + 1 + longint'(row) * (4 * longint'(gap) + 5) + longint'(pass) * (longint'(gap) + 1);
  endfunction

  // one full ID, checked read by read and word by word
  task automatic full_case(input string name, input logic raw_mode, input int wake, input int gap);
    longint start_cycle, limit, last_word;
    int passes, failures_before;
    failures_before = failures;
    passes = raw_mode ? 1 : 5;

    restart();
    pulse_start(raw_mode, wake, gap, start_cycle);
    if (en !== 1'b1 || busy !== 1'b1)
      fail($sformatf("%s: en or busy not raised on start", name));

    limit = decided(start_cycle, wake, gap, raw_mode, 15, passes - 1) + 10;
    while (cycle() < limit) begin
      @(negedge clk);
      if (done === 1'b1)
        break;
      if (en !== 1'b1 || busy !== 1'b1)
        fail($sformatf("%s: en or busy low before done", name));
    end
    repeat (3) @(negedge clk);

    if (done_cycle.size() != 1)
      fail($sformatf("%s: %0d done pulses", name, done_cycle.size()));

    // reads
    if (read_cycle.size() != 16 * passes)
      fail($sformatf("%s: %0d reads, %0d expected", name, read_cycle.size(), 16 * passes));
    for (int index = 0; index < read_cycle.size() && index < 16 * passes; index++) begin
      int row = index / passes;
      int pass = index % passes;
      longint expected = decided(start_cycle, wake, gap, raw_mode, row, pass) + 1;
      if (read_row[index] != row || read_cycle[index] != expected)
        fail($sformatf("%s: read %0d latched row %0d on cycle %0d, expected row %0d on cycle %0d",
                       name, index, read_row[index], read_cycle[index] - start_cycle, row, expected - start_cycle));
    end

    // words
    if (word_cycle.size() != 16)
      fail($sformatf("%s: %0d words", name, word_cycle.size()));
    for (int row = 0; row < word_cycle.size() && row < 16; row++) begin
      logic [15:0] expected_word = raw_mode ? settled_row(row) ^ flip_mask(row, 0) : settled_row(row);
      longint expected_cycle = decided(start_cycle, wake, gap, raw_mode, row, passes - 1) + 2;
      if (word_row[row] != row || word_value[row] !== expected_word || word_cycle[row] != expected_cycle)
        fail($sformatf("%s: word %0d is row %0d = %h on cycle %0d, expected row %0d = %h on cycle %0d",
                       name, row, word_row[row], word_value[row], word_cycle[row] - start_cycle,
                       row, expected_word, expected_cycle - start_cycle));
    end
    if (word_value.size() > 0 && word_value[0] !== settled_row(0))
      fail($sformatf("%s: first word %h is not the settled row 0 (%h)", name, word_value[0], settled_row(0)));

    // done, en and busy
    last_word = decided(start_cycle, wake, gap, raw_mode, 15, passes - 1) + 2;
    if (done_cycle.size() > 0 && done_cycle[0] != last_word + 1)
      fail($sformatf("%s: done on cycle %0d, expected %0d", name, done_cycle[0] - start_cycle,
                     last_word + 1 - start_cycle));
    if (en !== 1'b0 || busy !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: en, busy or done still high after done", name));

    $display("%s: first read latched on cycle %0d after start, words on cycles %0d to %0d, done on %0d, %0d failures",
             name, read_cycle.size() ? read_cycle[0] - start_cycle : -1,
             word_cycle.size() ? word_cycle[0] - start_cycle : -1,
             word_cycle.size() ? word_cycle[word_cycle.size() - 1] - start_cycle : -1,
             done_cycle.size() ? done_cycle[0] - start_cycle : -1, failures - failures_before);
  endtask

  // With the widest gap only the first two reads of row 0 are run, and the controller is then reset.
  task automatic widest_gap_case();
    longint start_cycle, idle;
    restart();
    pulse_start(1'b0, 0, WIDEST_GAP, start_cycle);
    // waiting on the log, not on every edge, halves the run time
    fork
      wait (reads_logged >= 2);
      #((longint'(WIDEST_GAP) + 20) * PERIOD);
    join_any
    disable fork;
    @(negedge clk);
    if (read_cycle.size() < 2) begin
      fail("widest gap: second read never came");
    end else begin
      idle = read_cycle[1] - read_cycle[0] - 1;
      if (idle != WIDEST_GAP || read_row[0] != 0 || read_row[1] != 0)
        fail($sformatf("widest gap: %0d idle cycles between the first two reads, expected %0d", idle, WIDEST_GAP));
      $display("widest gap: %0d idle cycles between the first two reads of row 0", idle);
    end
  endtask

  // A wake shorter than the settle time must show wrong data in the first word, or this model cannot see DR-1.
  task automatic early_wake_case();
    longint start_cycle, limit;
    restart();
    pulse_start(1'b1, WAKE_SHORT, 0, start_cycle);
    limit = start_cycle + WAKE_SHORT + 40;
    while (word_value.size() == 0 && cycle() < limit)
      @(negedge clk);
    if (word_value.size() == 0 || word_value[0] === settled_row(0))
      fail("early wake: the first word read before the settle time was right, so the model does not model settling");
    else
      $display("early wake: first word %h against settled %h", word_value[0], settled_row(0));
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 1);

    // reset from the first instant, so that re is never unknown on a rising edge
    #1 rst_n = 1'b0;
    macro.settle_ns = SETTLE_NS;

    // +widest_gap runs the widest gap alone, and without it every other case runs (tests/ctrl/run_ctrl.sh).
    if ($test$plusargs("widest_gap")) begin
      // The widest gap keeps the model settled from the start, so that a short wake serves.
      macro.settle_ns = 0.0;
      widest_gap_case();
      restart();
    end else begin
      full_case("voted, gap 0", 1'b0, WAKE_SETTLED, 0);
      full_case("raw, gap 0", 1'b1, WAKE_SETTLED, 0);
      full_case("voted, gap 7", 1'b0, WAKE_SETTLED, 7);
      full_case("raw, gap 7", 1'b1, WAKE_SETTLED, 7);
      early_wake_case();
    end

    if (macro.window_violations != 0)
      fail($sformatf("%0d changes of re or ra within 1 ns of a rising clk", macro.window_violations));
    if (state_errors != 0)
      fail($sformatf("%0d unknown values on re, id_valid or done", state_errors));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
