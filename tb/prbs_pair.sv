// PRBS7 generator into the checker

module prbs_pair (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        count_enable,
  input  logic        clear,
  input  logic        pause,
  input  logic [31:0] error_mask,
  output logic [31:0] sent,
  output logic        seeded,
  output logic        word_clean,
  output logic [15:0] mismatches,
  output logic [31:0] error_count,
  output logic [31:0] bit_count
);

  prbs7_gen source (
    .clk     (clk),
    .rst_n   (rst_n),
    .load    (1'b0),
    .seed    (7'h7f),
    .advance (1'b1),
    .word    (sent)
  );

  prbs7_chk check (
    .clk          (clk),
    .rst_n        (rst_n),
    .enable       (enable),
    .count_enable (count_enable),
    .clear        (clear),
    .pause        (pause),
    .data         (sent ^ error_mask),
    .seeded       (seeded),
    .word_clean   (word_clean),
    .mismatches   (mismatches),
    .error_count  (error_count),
    .bit_count    (bit_count)
  );

endmodule
