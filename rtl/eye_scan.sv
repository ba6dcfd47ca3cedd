// Eye scan

module eye_scan (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         start,
  input  logic         next,
  input  logic         rules_on,
  input  logic         checker_on,
  input  logic [7:0]   cell_cycles,
  input  logic [6:0]   base_row,
  input  logic [5:0]   loop_code,
  input  logic         loop_moves,
  input  logic [15:0]  data_word,
  input  logic [15:0]  hi_word,
  input  logic [15:0]  err_word,
  input  logic [15:0]  violations,
  input  logic [15:0]  mismatches,
  output logic         hold,
  output logic         level_hold,
  output logic         e_override,
  output logic [6:0]   e_code,
  output logic [5:0]   pi_code,
  output logic         busy,
  output logic         row_ready,
  output logic [4:0]   row,
  output logic         filled,
  output logic [127:0] cells
);

  import rx_pkg::*;

  localparam logic [7:0] TRACK_CYCLES  = 8'd64;
  localparam logic [7:0] SETTLE_CYCLES = 8'd4;
  localparam logic [7:0] LEVEL_CYCLES  = 8'd32;

  typedef enum logic [3:0] {
    IDLE,
    TRACK,
    OUT,
    SETTLE,
    COUNT,
    BACK,
    DRAIN,
    READY,
    FINISH
  } scan_state_t;

  scan_state_t        state;
  logic [4:0]         column;
  logic [7:0]         timer, timer_next;
  logic [5:0]         offset;
  logic [5:0]         target;
  logic [11:0]        count;
  logic [15:0]        reference, expected, counted;
  logic [5:0]         counted_ones;
  logic [3:0]         log_count;
  logic signed [7:0]  row_sum;
  logic               stepping;
  logic               store, store_latched, row_clk;

  // Column c samples c - 16 codes from the loop's code
  assign target = {~column[4], ~column[4], column[3:0]};

  // Offset added after the phase register, never stepped in a cycle in which the loop's code moves
  assign pi_code  = loop_code + offset;
  assign stepping = !loop_moves;

  // Row E from the base, held at +63
  assign row_sum = {base_row[6], base_row} + {3'd0, row};
  assign e_code  = row_sum > 8'sd63 ? 7'd63 : row_sum[6:0];

  // Reference of UIs 0 to 15, both phases, as in the level loop: the data decisions, or with checker_on the
  // PRBS7 checker's own bits (1 for level 0), with the sign of an outer level from the slicers. The error
  // slicer must read above E on +H when E >= 0, and on +H and 0 when E < 0.
  assign reference = data_word ^ (checker_on ? mismatches : '0);
  assign expected  = e_code[6] ? (reference | hi_word) : (~reference & (data_word ^ hi_word));
  assign counted   = (err_word ^ expected) | (rules_on ? violations : '0);
  assign counted_ones = popcount32({16'd0, counted});

  // Count as a 4-bit log, the bit length of the count
  always_comb begin
    log_count = 4'd0;
    for (int i = 0; i < 12; i++)
      if (count[i])
        log_count = 4'(i + 1);
  end

  assign timer_next = timer + 8'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= IDLE;
      row    <= '0;
      column <= '0;
      timer  <= '0;
      offset <= '0;
      count  <= '0;
      filled <= 1'b0;
    end else if (!enable && state != IDLE && state != FINISH) begin
      // Leave when the loop stops, taking the offset back one code a cycle
      timer <= '0;
      if (offset == 6'd0)
        state <= FINISH;
      else if (stepping)
        offset <= offset[5] ? offset + 6'd1 : offset - 6'd1;
    end else
      case (state)
        IDLE:
          if (start && enable) begin
            state  <= TRACK;
            row    <= '0;
            column <= '0;
            timer  <= '0;
          end

        // Loop tracks at zero offset before every cell
        TRACK: begin
          timer <= timer_next;
          if (timer_next == TRACK_CYCLES)
            state <= OUT;
        end

        OUT:
          if (offset == target) begin
            state <= SETTLE;
            timer <= '0;
          end else if (stepping)
            offset <= target[5] ? offset - 6'd1 : offset + 6'd1;

        // Wait for words sampled at the new code
        SETTLE: begin
          timer <= timer_next;
          count <= '0;
          if (timer_next == SETTLE_CYCLES) begin
            state <= COUNT;
            timer <= '0;
          end
        end

        COUNT: begin
          timer <= timer_next;
          count <= count + {6'd0, counted_ones};
          if (timer_next == cell_cycles)
            state <= BACK;
        end

        BACK: begin
          if (offset == 6'd0) begin
            state <= DRAIN;
            timer <= '0;
          end else if (stepping)
            offset <= offset[5] ? offset + 6'd1 : offset - 6'd1;
        end

        // Votes and counts stay held until words at the loop's own code arrive
        DRAIN: begin
          timer <= timer_next;
          if (timer_next == SETTLE_CYCLES) begin
            filled <= filled || column == 5'd31;
            column <= column + 5'd1;
            timer  <= '0;
            if (column == 5'd31)
              state <= READY;
            else
              state <= TRACK;
          end
        end

        // Loop tracks while the row waits to be read
        READY:
          if (next) begin
            timer <= '0;
            if (row == 5'd31)
              state <= FINISH;
            else begin
              row   <= row + 5'd1;
              state <= TRACK;
            end
          end

        // E goes back to the level loop, whose votes wait for the DAC
        FINISH: begin
          timer <= timer_next;
          if (timer_next == LEVEL_CYCLES)
            state <= IDLE;
        end

        default: state <= IDLE;
      endcase

  // The row's flip-flops take a gated clock, because asap7 has no enable flip-flop and a mux on each
  // of the 128 bits would more than double the row's cells. The enable is latched while clk is low,
  // so the gated clock cannot glitch. The row has no reset, and the register port reads it only once
  // a whole row has been stored.
  assign store = state == DRAIN && timer_next == SETTLE_CYCLES;

  always_latch
    if (!clk)
      store_latched = store;

  assign row_clk = clk & store_latched;

  always_ff @(posedge row_clk)
    cells <= {log_count, cells[127:4]};

  assign hold       = state == OUT || state == SETTLE || state == COUNT || state == BACK || state == DRAIN;
  assign e_override = state != IDLE && state != FINISH;
  assign level_hold = state != IDLE;
  assign busy       = state != IDLE;
  assign row_ready  = state == READY;

endmodule
