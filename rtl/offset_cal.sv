// Slicer offset calibration

module offset_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        active,
  input  logic [1:0]  data_pair,
  input  logic [1:0]  hi_pair,
  input  logic [1:0]  err_pair,
  input  logic [1:0]  zero_pair,
  input  logic [7:0]  step_words,
  input  logic [7:0]  settle_cycles,
  output logic        done,
  output logic        fail,
  output logic [2:0]  fail_slicer,
  output logic [47:0] trims
);

  import rx_pkg::*;

  typedef enum logic [2:0] {IDLE, SETTLE, MEASURE, DECIDE, FINISHED} cal_step_t;

  cal_step_t   step;
  logic [2:0]  slicer;
  logic [7:0]  count;
  logic        first;
  logic        direction_up;
  logic [8:0]  votes;
  logic [7:0]  sample;
  logic [5:0]  trim [8];
  logic [5:0]  trim_now;
  logic        reads_high;
  logic        direction;
  logic        at_end;

  // One decision a word from each slicer, even phase on UI 0, odd on UI 1
  assign sample[0] = hi_pair[0];
  assign sample[1] = data_pair[0] ^ hi_pair[0];
  assign sample[2] = err_pair[0];
  assign sample[3] = hi_pair[1];
  assign sample[4] = data_pair[1] ^ hi_pair[1];
  assign sample[5] = err_pair[1];
  assign sample[6] = zero_pair[0];
  assign sample[7] = zero_pair[1];

  // Step until the majority changes side, failing at an end stop
  assign trim_now   = trim[slicer];
  assign reads_high = !votes[8] && votes != 9'd0;
  assign direction  = first ? reads_high : direction_up;
  assign at_end     = direction ? trim_now == TRIM_MAX : trim_now == TRIM_MIN;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step         <= IDLE;
      slicer       <= '0;
      count        <= '0;
      first        <= 1'b1;
      direction_up <= 1'b0;
      votes        <= '0;
      done         <= 1'b0;
      fail         <= 1'b0;
      fail_slicer  <= '0;
      for (int i = 0; i < 8; i++)
        trim[i] <= '0;
    end else if (clear || !active) begin
      step <= IDLE;
      if (clear) begin
        done <= 1'b0;
        fail <= 1'b0;
        for (int i = 0; i < 8; i++)
          trim[i] <= '0;
      end
    end else begin
      case (step)
        IDLE: begin
          step   <= SETTLE;
          slicer <= '0;
          first  <= 1'b1;
          count  <= '0;
        end

        SETTLE: begin
          count <= count + 8'd1;
          if (count >= settle_cycles) begin
            step  <= MEASURE;
            count <= '0;
            votes <= '0;
          end
        end

        MEASURE: begin
          count <= count + 8'd1;
          votes <= sample[slicer] ? votes + 9'd1 : votes - 9'd1;
          if (count + 8'd1 >= step_words)
            step <= DECIDE;
        end

        DECIDE: begin
          first        <= 1'b0;
          direction_up <= direction;
          count        <= '0;
          if (!first && reads_high != direction_up) begin
            if (slicer == 3'd7) begin
              step <= FINISHED;
              done <= 1'b1;
            end else begin
              step   <= SETTLE;
              slicer <= slicer + 3'd1;
              first  <= 1'b1;
            end
          end else if (at_end) begin
            step        <= FINISHED;
            fail        <= 1'b1;
            fail_slicer <= slicer;
          end else begin
            step         <= SETTLE;
            trim[slicer] <= direction ? trim_now + 6'd1 : trim_now - 6'd1;
          end
        end

        default: ;
      endcase
    end

  always_comb
    for (int i = 0; i < 8; i++)
      trims[6 * i +: 6] = trim[i];

endmodule
