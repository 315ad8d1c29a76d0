`timescale 1ns/1ps

// bk_ctrl outputs in and after reset, before any start

module tb_bk_ctrl_reset;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        raw = 1'b0;
  logic [21:0] wake_cycles = 22'd3;
  logic [23:0] gap_cycles = 24'd0;
  logic        en, re;
  logic [3:0]  ra;
  logic [15:0] q = 'x;
  logic [15:0] id_word;
  logic [3:0]  id_row;
  logic        id_valid, busy, done;

  bk_ctrl dut (.*);

  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample_outputs();
    logic [29:0] outputs;
    outputs = {en, re, ra, id_word, id_row, id_valid, busy, done};
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        unknown_outputs++;
    samples++;
  endtask

  // The clock stands still at first, so only the asynchronous reset can set the outputs. q stays unknown
  // throughout, as the macro's Q is before its first read.
  initial begin
    #1 rst_n = 1'b0;
    #4 sample_outputs();

    repeat (8) begin
      #10 clk = ~clk;
      sample_outputs();
    end

    rst_n = 1'b1;
    repeat (40) begin
      #10 clk = ~clk;
      sample_outputs();
    end

    if (samples != 49) begin
      $display("reset test: %0d samples, 49 expected", samples);
      $finish;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
