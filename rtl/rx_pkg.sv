// Receive logic constants and pin formats

package rx_pkg;

  // Sequencer states
  localparam logic [2:0] STATE_RESET = 3'd0;
  localparam logic [2:0] STATE_CAL   = 3'd1;
  localparam logic [2:0] STATE_LOCK  = 3'd2;
  localparam logic [2:0] STATE_CHECK = 3'd3;
  localparam logic [2:0] STATE_RUN   = 3'd4;
  localparam logic [2:0] STATE_FAIL  = 3'd5;

  // Fail causes
  localparam logic [3:0] CAUSE_NONE          = 4'd0;
  localparam logic [3:0] CAUSE_CAL_TIMEOUT   = 4'd1;
  localparam logic [3:0] CAUSE_LOCK_TIMEOUT  = 4'd2;
  localparam logic [3:0] CAUSE_CHECK_TIMEOUT = 4'd3;
  localparam logic [3:0] CAUSE_TRIM_END      = 4'd8;

  // Slicer order for trims and causes
  localparam int SLICER_EVEN_HI  = 0;
  localparam int SLICER_EVEN_LO  = 1;
  localparam int SLICER_EVEN_ERR = 2;
  localparam int SLICER_ODD_HI   = 3;
  localparam int SLICER_ODD_LO   = 4;
  localparam int SLICER_ODD_ERR  = 5;
  localparam int SLICER_EVEN_ZERO = 6;
  localparam int SLICER_ODD_ZERO  = 7;

  // Trim end stops, -31 and +31
  localparam logic [5:0] TRIM_MAX = 6'b011111;
  localparam logic [5:0] TRIM_MIN = 6'b100001;

  // UIs of each word that vote in the level loop
  localparam int LEVEL_UIS = 16;

  // Binary PI code to Gray code
  function automatic logic [5:0] pi_to_pins(input logic [5:0] code);
    return code ^ (code >> 1);
  endfunction

  // Signed trim (-31..+31) to sign and magnitude, bit 5 the sign
  function automatic logic [5:0] trim_to_pins(input logic [5:0] trim);
    logic [4:0] magnitude;
    magnitude = trim[5] ? -trim[4:0] : trim[4:0];
    return {trim[5], magnitude};
  endfunction

  // Signed E (-64..+63) to two's complement
  function automatic logic [6:0] e_to_pins(input logic [6:0] e);
    return e;
  endfunction

  // Count of ones in a word
  function automatic logic [5:0] popcount32(input logic [31:0] bits);
    logic [5:0] count;
    count = '0;
    for (int i = 0; i < 32; i++)
      count = count + {5'd0, bits[i]};
    return count;
  endfunction

endpackage
