// 2 GHz capture and 32-bit words

module deser2g (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  hi_in,
  input  logic [7:0]  err_in,
  input  logic [7:0]  zero_in,
  output logic        clk500,
  output logic        rst500_n,
  output logic [31:0] data_word,
  output logic [31:0] hi_word,
  output logic [31:0] err_word,
  output logic [31:0] zero_word
);

  logic [1:0]  reset_sync;
  logic        divider_rst_n;
  logic [1:0]  phase;
  logic [31:0] data_shift, hi_shift, err_shift, zero_shift;

  // Release reset on a clk2g rising edge
  always_ff @(posedge clk2g or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign divider_rst_n = reset_sync[1];

  // Divide by four on the falling edge, so that clk500 rises midway between two captures.
  // Starting at 1 brings the first clk500 edge one clk2g cycle after release.
  always_ff @(negedge clk2g or negedge divider_rst_n)
    if (!divider_rst_n)
      phase <= 2'd1;
    else
      phase <= phase + 2'd1;

  assign clk500 = phase[1];

  // Hold the clk500 domain in reset over the first clk500 edge, so that it also resets in a two-state simulator
  always_ff @(posedge clk500 or negedge divider_rst_n)
    if (!divider_rst_n)
      rst500_n <= 1'b0;
    else
      rst500_n <= 1'b1;

  // Shift in the four streams, earliest byte lowest
  always_ff @(posedge clk2g) begin
    data_shift <= {data_in, data_shift[31:8]};
    hi_shift   <= {hi_in, hi_shift[31:8]};
    err_shift  <= {err_in, err_shift[31:8]};
    zero_shift <= {zero_in, zero_shift[31:8]};
  end

  // Hand the last four bytes to the clk500 domain
  always_ff @(posedge clk500) begin
    data_word <= data_shift;
    hi_word   <= hi_shift;
    err_word  <= err_shift;
    zero_word <= zero_shift;
  end

endmodule
