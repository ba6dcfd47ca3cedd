// PRBS7 generator, x^7 + x^6 + 1, 32 bits a cycle

module prbs7_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [31:0] word
);

  logic [6:0]  state;

  // Extend the last seven bits by 32, b(n) = b(n-7) xor b(n-6)
  function automatic logic [31:0] extend(input logic [6:0] last_bits);
    logic [38:0] bits;
    bits[6:0] = last_bits;
    for (int i = 7; i < 39; i++)
      bits[i] = bits[i - 7] ^ bits[i - 6];
    return bits[38:7];
  endfunction

  assign word = extend(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= 7'h7f;
    else if (load)
      state <= seed;
    else if (advance)
      state <= word[31:25];

endmodule
