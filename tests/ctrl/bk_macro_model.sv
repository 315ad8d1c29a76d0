`timescale 1ns/1ps

// Behavioural bk_macro for the controller testbench

package bk_macro_data;

  // settled row, different for every row
  function automatic logic [15:0] settled_row(input logic [3:0] row);
    logic [15:0] word;
    word = {row, ~row, row ^ 4'h5, row ^ 4'hc};
    // the flipping cells below get a fixed settled value
    if (row == 4'd6)
      word = (word & ~16'h0200) | 16'h0400;
    if (row == 4'd11)
      word = (word & ~16'h0004) | 16'h2000;
    return word;
  endfunction

  // Cells that read wrong on two of the first five reads of their row. Each holds its settled value on three
  // reads, so a three-of-five vote returns it. (6, 9) and (11, 2) settle at 0 and (6, 10) and (11, 13) at 1.
  function automatic logic [15:0] flip_mask(input logic [3:0] row, input int read_index);
    logic [15:0] mask;
    mask = '0;
    if (row == 4'd6 && (read_index == 1 || read_index == 3))
      mask = 16'h0600;
    if (row == 4'd11 && (read_index == 0 || read_index == 1))
      mask[2] = 1'b1;
    if (row == 4'd11 && (read_index == 3 || read_index == 4))
      mask[13] = 1'b1;
    return mask;
  endfunction

endpackage

module bk_macro_model #(
  parameter realtime DECODE_NS = 5.0,
  parameter realtime SENSE_NS  = 3.0,
  parameter realtime WINDOW_NS = 1.0
) (
  input  logic        en,
  input  logic        clk,
  input  logic        re,
  input  logic [3:0]  ra,
  output logic [15:0] q
);
  import bk_macro_data::*;

  // set by the testbench
  realtime settle_ns = 10.0e6;

  int      reads [16];
  int      window_violations = 0;
  realtime en_rise = 0.0;
  realtime last_edge = -1.0e9;
  realtime last_change = -1.0e9;

  initial q = 'x;

  always @(posedge en) begin
    en_rise = $realtime;
    foreach (reads[row]) reads[row] = 0;
  end

  // RE and RA must be still around the rising CLK
  always @(re or ra) begin
    if ($realtime - last_edge < WINDOW_NS)
      window_violations++;
    last_change = $realtime;
  end

  // read
  // RE and RA are latched on the rising CLK, the latched row is decoded 5 ns later and Q changes once the
  // latches have resolved. Until then Q still holds the previous read.
  always @(posedge clk) begin
    logic       read;
    logic [3:0] row;

    last_edge = $realtime;
    if ($realtime - last_change < WINDOW_NS)
      window_violations++;
    read = re;
    row  = ra;

    if (read === 1'b1) begin
      #(DECODE_NS + SENSE_NS);
      if (en !== 1'b1 || ^row === 1'bx)
        q = 'x;
      else if ($realtime - en_rise < settle_ns)
        q = ~settled_row(row);
      else
        q = settled_row(row) ^ flip_mask(row, reads[row]);
      if (^row !== 1'bx)
        reads[row]++;
    end
  end

endmodule
