`timescale 1ns/1ps

// bk_ctrl's clk, en, re and ra for the macro testbench, written as SPICE PWL sources at the controller supply
module ctrl_stimulus;

  // four slow cycles through the wake, then 50 MHz from one cycle before the first read
  localparam int    WAKE = 4;
  localparam real   START = 2000.0;
  localparam real   SLOW = 20.0e6;
  localparam real   FAST = 20.0;
  localparam real   EDGE = 0.1;
  localparam int    FAST_CYCLES = 20;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b1;
  logic        en, re;
  logic [3:0]  ra;
  logic [15:0] word;
  logic [3:0]  row;
  logic        valid, busy, done;
  integer      deck;

  bk_ctrl ctrl (
    .clk, .rst_n, .start, .raw(1'b1), .wake_cycles(22'(WAKE)), .gap_cycles(24'd0),
    .en, .re, .ra, .q(16'd0), .id_word(word), .id_row(row), .id_valid(valid), .busy, .done
  );

  always @(posedge clk)
    start <= 1'b0;

  // PWL points of one source, in ns; the reset at time 0 leaves every source low
  string points [7];

  task automatic mark(input int index, input logic value);
    if ($realtime > 0.0 && value)
      points[index] = {points[index], $sformatf(" %.4fn 0 %.4fn {vddd}", $realtime, $realtime + EDGE)};
    else if ($realtime > 0.0)
      points[index] = {points[index], $sformatf(" %.4fn {vddd} %.4fn 0", $realtime, $realtime + EDGE)};
  endtask

  // the first and the last rising clk with re high, the macro's first and last reads, for the deck's
  // step trains and stop time
  real first_read = -1.0, last_read = -1.0;
  always @(posedge clk)
    if (re) begin
      if (first_read < 0.0) first_read = $realtime;
      last_read = $realtime;
    end

  always @(clk) mark(0, clk);
  always @(en) mark(1, en);
  always @(re) mark(2, re);
  always @(ra[0]) mark(3, ra[0]);
  always @(ra[1]) mark(4, ra[1]);
  always @(ra[2]) mark(5, ra[2]);
  always @(ra[3]) mark(6, ra[3]);

  initial begin
    for (int index = 0; index < 7; index++)
      points[index] = "0 0";
    rst_n = 1'b0;
    #1 rst_n = 1'b1;

    #(START - 1.0);
    for (int cycle = 0; cycle <= WAKE; cycle++) begin
      clk = 1'b1;
      #(FAST / 2) clk = 1'b0;
      if (cycle < WAKE) #(SLOW - FAST / 2);
    end
    #(FAST / 2);
    for (int cycle = 0; cycle < FAST_CYCLES; cycle++) begin
      clk = 1'b1;
      #(FAST / 2) clk = 1'b0;
      #(FAST / 2);
    end

    deck = $fopen("macro_stimulus.spice", "w");
    $fdisplay(deck, "* clk, en, re and ra of bk_ctrl for bench/macro.sp (written by bench/ctrl_stimulus.sv, do not edit)");
    if (first_read < 0.0) begin
      $display("ctrl_stimulus: the controller raised re on no rising clk");
      $fatal(1);
    end
    $fdisplay(deck, ".param tstart=%.4fn tslow=%.4fn wake=%0d tclk=%.4fn", START, SLOW, WAKE, FAST);
    $fdisplay(deck, ".param tfirst=%.4fn tlast=%.4fn", first_read, last_read);
    $fdisplay(deck, "Vclk clk_s 0 PWL(%s)", points[0]);
    $fdisplay(deck, "Ven en_c 0 PWL(%s)", points[1]);
    $fdisplay(deck, "Vre re_s 0 PWL(%s)", points[2]);
    $fdisplay(deck, "Vra0 ra0_s 0 PWL(%s)", points[3]);
    $fdisplay(deck, "Vra1 ra1_s 0 PWL(%s)", points[4]);
    $fdisplay(deck, "Vra2 ra2_s 0 PWL(%s)", points[5]);
    $fdisplay(deck, "Vra3 ra3_s 0 PWL(%s)", points[6]);
    $fclose(deck);
    $finish;
  end
endmodule
