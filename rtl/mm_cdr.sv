// Clock recovery

module mm_cdr (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        loop_on,
  input  logic        integrate,
  input  logic        hold,
  input  logic        slew,
  input  logic [5:0]  target,
  input  logic        clear_freq,
  input  logic [31:0] data_word,
  input  logic [31:0] hi_word,
  input  logic [31:0] zero_word,
  input  logic [2:0]  kp,
  input  logic [2:0]  ki,
  input  logic [7:0]  bias,
  output logic [5:0]  pi_code,
  output logic        code_moves,
  output logic [25:0] phase,
  output logic [19:0] freq
);

  import rx_pkg::*;

  localparam logic signed [20:0] FREQ_MAX = 21'sh7ffff;
  localparam logic signed [20:0] FREQ_MIN = -21'sh80000;
  localparam logic signed [25:0] STEP_MAX = 26'sh0fffff;
  localparam logic signed [25:0] STEP_MIN = -26'sh0fffff;

  logic [31:0]        level_plus, level_minus;
  logic [31:0]        vote_early, vote_late;
  logic [5:0]         late_count, early_count;
  logic               counting;
  logic               no_votes;
  logic signed [10:0] net_votes;
  logic signed [25:0] proportional;
  logic signed [17:0] integral_step;
  logic signed [25:0] phase_step;
  logic signed [20:0] freq_next;
  logic [5:0]         code_distance;
  logic [25:0]        phase_next;

  assign level_plus  = hi_word & ~data_word;
  assign level_minus = ~hi_word & ~data_word;

  // A UI decided 0 after an outer level holds h1 - h0 times that level's sign, so the zero
  // slicer reads late when the sample has the sign of the level before it.
  always_comb begin
    vote_late  = '0;
    vote_early = '0;
    for (int k = 1; k < 32; k++) begin
      vote_late[k]  = data_word[k] && (zero_word[k] ? level_minus[k - 1] : level_plus[k - 1]);
      vote_early[k] = data_word[k] && (zero_word[k] ? level_plus[k - 1] : level_minus[k - 1]);
    end
  end

  assign counting    = loop_on && !hold;
  assign late_count  = popcount32(vote_late);
  assign early_count = popcount32(vote_early);
  assign no_votes    = late_count == 6'd0 && early_count == 6'd0;

  // Net votes in 1/16 vote. The bias counts only in cycles without a vote, so that a loop
  // started where the eye is closed walks until votes appear, and the lock point does not move.
  assign net_votes = !counting ? 11'sd0 :
                     no_votes ? {{3{bias[7]}}, bias} :
                     {1'b0, late_count, 4'd0} - {1'b0, early_count, 4'd0};

  // Proportional path 2^kp / 16384 code a 1/16 vote, integral path 2^ki x 2^-20 code a cycle, both in 2^-20 code
  assign proportional  = {{15{net_votes[10]}}, net_votes} << ({1'b0, kp} + 4'd6);
  assign integral_step = {{7{net_votes[10]}}, net_votes} << ki;
  assign freq_next     = {freq[19], freq} - {{3{integral_step[17]}}, integral_step};
  assign phase_step    = {{6{freq[19]}}, freq} - proportional;

  assign code_distance = target - pi_code;

  // Never more than one code a cycle
  always_comb begin
    phase_next = phase;
    if (slew) begin
      if (code_distance != 6'd0)
        phase_next = {code_distance[5] ? pi_code - 6'd1 : pi_code + 6'd1, 20'd0};
    end else if (loop_on)
      phase_next = phase + (phase_step > STEP_MAX ? STEP_MAX : phase_step < STEP_MIN ? STEP_MIN : phase_step);
  end

  // The eye scan steps its offset only in cycles where this is low
  assign code_moves = phase_next[25:20] != pi_code;

  // While held, the integral path alone turns the phase
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= '0;
      freq  <= '0;
    end else begin
      if (clear_freq)
        freq <= '0;
      else if (integrate && counting)
        freq <= freq_next > FREQ_MAX ? FREQ_MAX[19:0] : freq_next < FREQ_MIN ? FREQ_MIN[19:0] : freq_next[19:0];

      phase <= phase_next;
    end

  assign pi_code = phase[25:20];

endmodule
