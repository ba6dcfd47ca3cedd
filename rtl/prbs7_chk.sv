// PRBS7 checker, self-seeding

module prbs7_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        count_enable,
  input  logic        clear,
  input  logic        pause,
  input  logic [31:0] data,
  output logic        seeded,
  output logic        word_clean,
  output logic [15:0] mismatches,
  output logic [31:0] error_count,
  output logic [31:0] bit_count
);

  import rx_pkg::*;

  logic [31:0] expected;
  logic        consistent;
  logic        seed_now;
  logic [5:0]  word_errors;
  logic [32:0] error_sum;
  logic [26:0] word_count;
  logic [27:0] word_sum;

  // Accept a seed only from a word that follows the recurrence and is not all zero
  always_comb begin
    consistent = 1'b1;
    for (int i = 7; i < 32; i++)
      if (data[i] != (data[i - 7] ^ data[i - 6]))
        consistent = 1'b0;
  end

  assign seed_now = enable && !seeded && consistent && (data[31:25] != 7'd0);

  // Reference sequence runs free once seeded
  prbs7_gen reference (
    .clk     (clk),
    .rst_n   (rst_n),
    .load    (seed_now),
    .seed    (data[31:25]),
    .advance (seeded),
    .word    (expected)
  );

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      seeded <= 1'b0;
    else if (!enable)
      seeded <= 1'b0;
    else if (seed_now)
      seeded <= 1'b1;

  assign word_errors = popcount32(expected ^ data);
  assign word_clean  = seeded && (word_errors == 6'd0);
  assign mismatches  = seeded ? expected[15:0] ^ data[15:0] : '0;

  // Saturating counts
  assign error_sum = {1'b0, error_count} + {27'd0, word_errors};
  assign word_sum  = {1'b0, word_count} + 28'd1;
  assign bit_count = {word_count, 5'd0};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (clear) begin
      error_count <= '0;
      word_count  <= '0;
    end else if (seeded && count_enable && !pause) begin
      error_count <= error_sum[32] ? '1 : error_sum[31:0];
      word_count  <= word_sum[27] ? '1 : word_sum[26:0];
    end

endmodule
