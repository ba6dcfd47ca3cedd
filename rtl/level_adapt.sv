// Outer-level adaptation, D and the common trim

module level_adapt (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        restart,
  input  logic        active,
  input  logic [31:0] data_word,
  input  logic [31:0] hi_word,
  input  logic [31:0] err_word,
  input  logic [11:0] block_cycles,
  input  logic [7:0]  discard_cycles,
  input  logic [7:0]  settle_pairs,
  input  logic [5:0]  e_init,
  output logic        settled,
  output logic [6:0]  e_code,
  output logic [6:0]  e_plus_code,
  output logic [6:0]  e_minus_code,
  output logic [5:0]  d_code,
  output logic [5:0]  common_trim
);

  import rx_pkg::*;

  localparam logic signed [15:0] E_MAX = 16'sh3fff;
  localparam logic signed [15:0] E_MIN = -16'sh4000;
  localparam logic signed [14:0] T_MAX = 15'sd7936;
  localparam logic signed [14:0] T_MIN = -15'sd7936;

  logic signed [14:0] e_plus, e_minus;
  logic signed [13:0] common;
  logic [11:0]        block_count;
  logic [11:0]        block_next;
  logic [8:0]         pair_count;
  logic               voting;
  logic               upper;
  logic               coarse;
  logic               block_end;
  logic [31:0]        selected;
  logic [5:0]         above_count, selected_count;
  logic signed [7:0]  net_votes;
  logic signed [15:0] e_step;
  logic signed [15:0] e_tracked, e_next;
  logic signed [14:0] e_limited;
  logic signed [14:0] common_next;
  logic [4:0]         fraction_sum;
  logic signed [7:0]  code_sum;
  logic signed [13:0] common_step;
  logic signed [8:0]  code_span;
  logic signed [8:0]  d_rounded;

  // Votes from UIs decided at the level being tracked
  always_comb begin
    selected = '0;
    for (int k = 0; k < LEVEL_UIS; k++)
      selected[k] = !data_word[k] && (upper ? hi_word[k] : !hi_word[k]);
  end

  assign above_count    = popcount32(selected & err_word);
  assign selected_count = popcount32(selected);
  assign net_votes      = {1'b0, above_count, 1'b0} - {2'b00, selected_count};

  // Coarse steps of 1/16 code a vote, then 1/256
  assign e_step    = coarse ? {{4{net_votes[7]}}, net_votes, 4'd0} : {{8{net_votes[7]}}, net_votes};
  assign e_tracked = upper ? {e_plus[14], e_plus} : {e_minus[14], e_minus};
  assign e_next    = e_tracked + e_step;
  assign e_limited = e_next > E_MAX ? E_MAX[14:0] : e_next < E_MIN ? E_MIN[14:0] : e_next[14:0];

  // Blocks of E+ and E-, votes discarded at the start of each
  assign coarse     = pair_count < {1'b0, settle_pairs};
  assign settled    = pair_count >= {settle_pairs, 1'b0};
  assign block_next = block_count + 12'd1;
  assign block_end  = block_next == block_cycles;

  // Common part moves the trims, once a pair of blocks.
  // The DAC takes the top bits, so on average each level sits half a code below its tracked value,
  // and one code comes off the sum; without it the midpoint settles half a code low.
  assign fraction_sum = {1'b0, e_plus[7:4]} + {1'b0, e_minus[7:4]};
  assign code_sum     = {e_plus[14], e_plus[14:8]} + {e_minus[14], e_minus[14:8]} - {7'd0, !fraction_sum[4]};
  assign common_step  = {{2{code_sum[7]}}, code_sum, fraction_sum[3:0]};
  assign common_next = {common[13], common} + {common_step[13], common_step};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      e_plus      <= '0;
      e_minus     <= '0;
      common      <= '0;
      block_count <= '0;
      pair_count  <= '0;
      voting      <= 1'b0;
      upper       <= 1'b1;
    end else if (clear) begin
      e_plus      <= '0;
      e_minus     <= '0;
      common      <= '0;
      block_count <= '0;
      pair_count  <= '0;
      voting      <= 1'b0;
      upper       <= 1'b1;
    end else if (start || restart) begin
      if (start) begin
        e_plus  <= {1'b0, e_init, 8'd0};
        e_minus <= -{1'b0, e_init, 8'd0};
      end
      block_count <= '0;
      pair_count  <= '0;
      voting      <= 1'b0;
      upper       <= 1'b1;
    end else if (active) begin
      if (voting) begin
        if (upper)
          e_plus <= e_limited;
        else
          e_minus <= e_limited;
      end

      // Alternate E+ and E- blocks
      if (block_end) begin
        block_count <= '0;
        voting      <= 1'b0;
        upper       <= !upper;
        if (!upper) begin
          if (pair_count != 9'h1ff)
            pair_count <= pair_count + 9'd1;
          if (settled)
            common <= common_next > T_MAX ? T_MAX[13:0] : common_next < T_MIN ? T_MIN[13:0] : common_next[13:0];
        end
      end else begin
        block_count <= block_next;
        if (block_count == {4'd0, discard_cycles})
          voting <= 1'b1;
      end
    end

  // DAC codes from the top bits
  assign e_plus_code  = e_plus[14:8];
  assign e_minus_code = e_minus[14:8];
  assign e_code       = upper ? e_plus_code : e_minus_code;

  // D = (E+ - E-) / 4, rounded and clamped to 0..63
  assign code_span = {e_plus_code[6], e_plus_code, 1'b0} - {e_minus_code[6], e_minus_code, 1'b0};
  assign d_rounded = (code_span + 9'sd4) >>> 3;
  assign d_code    = d_rounded < 9'sd0 ? 6'd0 : d_rounded[5:0];

  // Common trim rounded to whole codes
  assign common_trim = common[13:8] + {5'd0, common[7]};

endmodule
