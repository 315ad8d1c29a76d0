`timescale 1ns/1ps

// bobkey read controller. On start it raises en, waits wake_cycles clocks and reads rows 0 to 15, each five
// times with gap_cycles idle cycles between the reads of a row, voting every bit three of five (raw: one read a
// row, unvoted). A rising-edge sequencer decides each read, re and ra leave on the falling edge behind it for the
// macro to latch on the next rising edge, and q is taken one rising edge after that. Reads therefore overlap, and
// with gap_cycles = 0 one read goes out every cycle.

module bk_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        raw,
  input  logic [21:0] wake_cycles,
  input  logic [23:0] gap_cycles,
  output logic        en,
  output logic        re,
  output logic [3:0]  ra,
  input  logic [15:0] q,
  output logic [15:0] id_word,
  output logic [3:0]  id_row,
  output logic        id_valid,
  output logic        busy,
  output logic        done
);

  typedef enum logic [1:0] {IDLE, READ, DRAIN} state_t;

  state_t      state;
  logic        raw_mode;
  logic [23:0] wait_left;
  logic [3:0]  row;
  logic [2:0]  pass;

  logic        issue;
  logic [3:0]  issue_row;
  logic        issue_first;
  logic        issue_last;

  logic        flight;
  logic [3:0]  flight_row;
  logic        flight_first;
  logic        flight_last;

  logic [2:0]  ones [16];

  logic        row_last;
  assign row_last = raw_mode || pass == 3'd4;

  // sequencer
  // The wake wait is counted in the same counter as the gaps, so the first read is decided on the edge after
  // the counter has run down from wake_cycles.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= IDLE;
      raw_mode    <= 1'b0;
      wait_left   <= '0;
      row         <= '0;
      pass        <= '0;
      en          <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
      issue       <= 1'b0;
      issue_row   <= '0;
      issue_first <= 1'b0;
      issue_last  <= 1'b0;
    end else begin
      issue <= 1'b0;
      done  <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            state     <= READ;
            raw_mode  <= raw;
            wait_left <= {2'b00, wake_cycles};
            row       <= '0;
            pass      <= '0;
            en        <= 1'b1;
            busy      <= 1'b1;
          end

        READ:
          if (wait_left != '0) begin
            wait_left <= wait_left - 24'd1;
          end else begin
            issue       <= 1'b1;
            issue_row   <= row;
            issue_first <= pass == 3'd0;
            issue_last  <= row_last;
            if (row_last) begin
              pass <= '0;
              if (row == 4'd15)
                state <= DRAIN;
              else
                row <= row + 4'd1;
            end else begin
              pass      <= pass + 3'd1;
              wait_left <= gap_cycles;
            end
          end

        DRAIN:
          if (id_valid && id_row == 4'd15) begin
            state <= IDLE;
            en    <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b1;
          end

        default:
          state <= IDLE;
      endcase
    end
  end

  // launch on the falling edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      re <= 1'b0;
      ra <= '0;
    end else begin
      re <= issue;
      if (issue)
        ra <= issue_row;
    end
  end

  // capture and vote
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flight       <= 1'b0;
      flight_row   <= '0;
      flight_first <= 1'b0;
      flight_last  <= 1'b0;
      id_word      <= '0;
      id_row       <= '0;
      id_valid     <= 1'b0;
      for (int bit_index = 0; bit_index < 16; bit_index++)
        ones[bit_index] <= '0;
    end else begin
      flight       <= issue;
      flight_row   <= issue_row;
      flight_first <= issue_first;
      flight_last  <= issue_last;
      id_valid     <= 1'b0;

      if (flight) begin
        for (int bit_index = 0; bit_index < 16; bit_index++)
          ones[bit_index] <= (flight_first ? 3'd0 : ones[bit_index]) + {2'b00, q[bit_index]};

        if (flight_last) begin
          for (int bit_index = 0; bit_index < 16; bit_index++)
            id_word[bit_index] <= raw_mode ? q[bit_index]
                                           : ones[bit_index] + {2'b00, q[bit_index]} >= 3'd3;
          id_row   <= flight_row;
          id_valid <= 1'b1;
        end
      end
    end
  end

endmodule
