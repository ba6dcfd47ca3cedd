// Reset test of rx_top from an all-unknown start

`timescale 1ps / 1ps

module reset_tb;

  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES   = 64;

  logic        clk2g = 1'b0;
  logic        rst_n;
  logic [7:0]  data_in, hi_in, err_in, zero_in;
  logic        reg_write;
  logic [7:0]  reg_addr;
  logic [31:0] reg_wdata;

  logic        clk500;
  logic [31:0] reg_rdata;
  logic [5:0]  pi_gray, d_code;
  logic [6:0]  e_code;
  logic [5:0]  trim_even_hi, trim_even_lo, trim_even_err;
  logic [5:0]  trim_odd_hi, trim_odd_lo, trim_odd_err;
  logic [5:0]  trim_even_zero, trim_odd_zero;
  logic [1:0]  ctle_pk;
  logic        ctle_cal;
  logic [2:0]  state;

  logic [105:0] outputs;
  logic [31:0] pattern;
  int          unknown;

  rx_top dut (.*);

  assign outputs = {clk500, reg_rdata, pi_gray, d_code, e_code,
                    trim_even_hi, trim_even_lo, trim_even_err,
                    trim_odd_hi, trim_odd_lo, trim_odd_err,
                    trim_even_zero, trim_odd_zero,
                    ctle_pk, ctle_cal, state};

  // 2 GHz clock
  always #250 clk2g = !clk2g;

  // Demultiplexer bits change on the falling edge, from a fixed-seed LFSR
  always @(negedge clk2g) begin
    pattern <= {pattern[30:0], pattern[31] ^ pattern[21] ^ pattern[1] ^ pattern[0]};
    {data_in, hi_in, err_in, zero_in} <= pattern;
  end

  initial begin
    pattern   = 32'h5a3c96e1;
    data_in   = 8'h00;
    hi_in     = 8'h00;
    err_in    = 8'h00;
    zero_in   = 8'h00;
    reg_write = 1'b0;
    reg_addr  = 8'h01;
    reg_wdata = 32'h0;

    // Hold reset with the inputs driven, then release it
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge clk2g);
    #100 rst_n = 1'b1;
    $display("reset: released after %0d clk2g cycles", RESET_CYCLES);

    // Count unknown output bits
    repeat (RUN_CYCLES) @(posedge clk2g);
    #100;
    unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i]))
        unknown++;
    $display("reset: %0d output bits checked after %0d clk2g cycles", $bits(outputs), RUN_CYCLES);

    // Read the eye scan's registers too
    for (int address = 8'h0a; address <= 8'h0f; address++) begin
      reg_addr = 8'(address);
      repeat (16) @(posedge clk2g);
      #100;
      for (int i = 0; i < 32; i++)
        if ($isunknown(reg_rdata[i]))
          unknown++;
    end
    $display("reset: eye scan registers 0x0a to 0x0f read");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
