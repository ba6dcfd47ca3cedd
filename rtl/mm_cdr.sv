// Mueller-Muller clock recovery

module mm_cdr (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        loop_on,
  input  logic        integrate,
  input  logic        slew,
  input  logic [5:0]  target,
  input  logic        clear_freq,
  input  logic [31:0] data_word,
  input  logic [31:0] hi_word,
  input  logic [31:0] err_word,
  input  logic        upper,
  input  logic        zero_timing,
  input  logic        zero_block,
  input  logic        vote_valid,
  input  logic [2:0]  kp,
  input  logic [2:0]  ki,
  input  logic [7:0]  bias,
  output logic [5:0]  pi_code,
  output logic [15:0] phase,
  output logic [19:0] freq
);

  import rx_pkg::*;

  localparam logic signed [20:0] FREQ_MAX = 21'sh7ffff;
  localparam logic signed [20:0] FREQ_MIN = -21'sh80000;

  logic [CLOCK_UIS:0]  same_level, at_zero, above;
  logic [31:0]        level_plus, level_minus;
  logic [31:0]        vote_early, vote_late;
  logic               counting;
  logic signed [10:0] net_votes;
  logic signed [17:0] proportional;
  logic signed [17:0] integral_step;
  logic signed [17:0] phase_step;
  logic signed [15:0] phase_limited;
  logic signed [20:0] freq_next;
  logic [5:0]         code_distance;

  // Levels of each UI, mirrored while E tracks -H
  always_comb
    for (int k = 0; k <= CLOCK_UIS; k++) begin
      at_zero[k]    = data_word[k];
      same_level[k] = !data_word[k] && (upper ? hi_word[k] : !hi_word[k]);
      above[k]      = upper ? err_word[k] : !err_word[k];
    end

  assign level_plus  = hi_word & ~data_word;
  assign level_minus = ~hi_word & ~data_word;

  // z(k) = e(k) s(k+1) on UIs at the tracked level, late when positive.
  // With zero_timing, the sign of each UI at 0 after an outer level instead, read with E = 0;
  // it is zero where the two cursors are equal.
  always_comb begin
    vote_late  = '0;
    vote_early = '0;
    for (int k = 0; k < CLOCK_UIS; k++)
      if (zero_timing) begin
        vote_late[k + 1]  = data_word[k + 1] && (err_word[k + 1] ? level_minus[k] : level_plus[k]);
        vote_early[k + 1] = data_word[k + 1] && (err_word[k + 1] ? level_plus[k] : level_minus[k]);
      end else begin
        vote_late[k]  = same_level[k] && (above[k] ? same_level[k + 1] : at_zero[k + 1]);
        vote_early[k] = same_level[k] && (above[k] ? at_zero[k + 1] : same_level[k + 1]);
      end
  end

  assign counting = vote_valid && (zero_timing ? zero_block : !zero_block);

  // Net votes in 1/16 vote, bias added
  assign net_votes = counting ?
                     {1'b0, popcount32(vote_late), 4'd0} - {1'b0, popcount32(vote_early), 4'd0} +
                     {{3{bias[7]}}, bias} :
                     11'sd0;

  // Proportional path in 1/1024 code, integral path in 2^-20 code a cycle
  assign proportional  = $signed({{7{net_votes[10]}}, net_votes} << kp) >>> 4;
  assign integral_step = {{7{net_votes[10]}}, net_votes} << ki;
  assign freq_next     = {freq[19], freq} - {{3{integral_step[17]}}, integral_step};
  assign phase_step    = {{8{freq[19]}}, freq[19:10]} - proportional;

  // Never more than one code a cycle
  assign phase_limited = phase_step > 18'sd1023 ? 16'sd1023 :
                         phase_step < -18'sd1023 ? -16'sd1023 : phase_step[15:0];

  assign code_distance = target - pi_code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      freq  <= '0;
    end else begin
      if (clear_freq)
        freq <= '0;
      else if (loop_on && integrate)
        freq <= freq_next > FREQ_MAX ? FREQ_MAX[19:0] : freq_next < FREQ_MIN ? FREQ_MIN[19:0] : freq_next[19:0];

      if (slew) begin
        if (code_distance != 6'd0)
          phase <= {code_distance[5] ? pi_code - 6'd1 : pi_code + 6'd1, 10'd0};
      end else if (loop_on) begin
        phase <= phase + phase_limited;
      end
    end

  assign pi_code = phase[15:10];

endmodule
