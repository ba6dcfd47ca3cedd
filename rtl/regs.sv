// Register port

module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        reg_write,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,

  // Control fields
  output logic        run,
  output logic        check_rules,
  output logic        clear_counts,
  output logic [1:0]  ctle_peaking,
  output logic [7:0]  cal_timeout,
  output logic [7:0]  lock_timeout,
  output logic [7:0]  check_timeout,
  output logic [7:0]  step_words,
  output logic [7:0]  settle_cycles,
  output logic [11:0] block_cycles,
  output logic [7:0]  discard_cycles,
  output logic [7:0]  settle_pairs,
  output logic [5:0]  e_init,
  output logic [2:0]  kp,
  output logic [2:0]  ki,
  output logic [7:0]  lock_dwell,
  output logic [7:0]  mm_bias,
  output logic [2:0]  kp_lock,
  output logic [2:0]  ki_lock,
  output logic [7:0]  bias_lock,
  output logic [5:0]  pi_init,
  output logic        scan_start,
  output logic        scan_next,
  output logic        scan_rules,
  output logic        scan_checker,
  output logic [7:0]  scan_cycles,
  output logic [6:0]  scan_base,

  // Read-back
  input  logic [2:0]  state,
  input  logic [3:0]  cause,
  input  logic        retried,
  input  logic        settled,
  input  logic        seeded,
  input  logic [31:0] prbs_errors,
  input  logic [31:0] prbs_bits,
  input  logic [15:0] rule_violations,
  input  logic [6:0]  e_plus,
  input  logic [6:0]  e_minus,
  input  logic [5:0]  d_code,
  input  logic [5:0]  common_trim,
  input  logic [47:0] trims,
  input  logic [25:0] phase,
  input  logic [19:0] freq,
  input  logic        scan_busy,
  input  logic        scan_ready,
  input  logic [4:0]  scan_row,
  input  logic        scan_filled,
  input  logic [127:0] scan_cells
);

  import rx_pkg::*;

  // Addresses
  localparam logic [7:0] ADDR_CONTROL         = 8'h00;
  localparam logic [7:0] ADDR_STATUS          = 8'h01;
  localparam logic [7:0] ADDR_CTLE            = 8'h02;
  localparam logic [7:0] ADDR_TIMEOUTS        = 8'h03;
  localparam logic [7:0] ADDR_CAL             = 8'h04;
  localparam logic [7:0] ADDR_LEVEL           = 8'h05;
  localparam logic [7:0] ADDR_LEVEL_INIT      = 8'h06;
  localparam logic [7:0] ADDR_MM              = 8'h07;
  localparam logic [7:0] ADDR_PI_INIT         = 8'h08;
  localparam logic [7:0] ADDR_MM_LOCK         = 8'h09;
  localparam logic [7:0] ADDR_SCAN            = 8'h0a;
  localparam logic [7:0] ADDR_SCAN_STATUS     = 8'h0b;
  localparam logic [7:0] ADDR_SCAN_CELLS_0    = 8'h0c;
  localparam logic [7:0] ADDR_SCAN_CELLS_1    = 8'h0d;
  localparam logic [7:0] ADDR_SCAN_CELLS_2    = 8'h0e;
  localparam logic [7:0] ADDR_SCAN_CELLS_3    = 8'h0f;
  localparam logic [7:0] ADDR_PRBS_ERRORS     = 8'h10;
  localparam logic [7:0] ADDR_PRBS_BITS       = 8'h11;
  localparam logic [7:0] ADDR_RULE_VIOLATIONS = 8'h12;
  localparam logic [7:0] ADDR_LEVELS          = 8'h13;
  localparam logic [7:0] ADDR_TRIMS_EVEN      = 8'h14;
  localparam logic [7:0] ADDR_TRIMS_ODD       = 8'h15;
  localparam logic [7:0] ADDR_PHASE           = 8'h16;
  localparam logic [7:0] ADDR_FREQ            = 8'h17;

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run            <= 1'b0;
      check_rules    <= 1'b0;
      clear_counts   <= 1'b0;
      ctle_peaking   <= 2'd3;
      cal_timeout    <= 8'd32;
      lock_timeout   <= 8'd64;
      check_timeout  <= 8'd4;
      step_words     <= 8'd64;
      settle_cycles  <= 8'd32;
      block_cycles   <= 12'd128;
      discard_cycles <= 8'd24;
      settle_pairs   <= 8'd16;
      e_init         <= 6'd32;
      kp             <= 3'd5;
      ki             <= 3'd2;
      lock_dwell     <= 8'd32;
      mm_bias        <= 8'hf8;
      pi_init        <= 6'd0;
      kp_lock        <= 3'd7;
      ki_lock        <= 3'd2;
      bias_lock      <= 8'hf8;
      scan_start     <= 1'b0;
      scan_next      <= 1'b0;
      scan_rules     <= 1'b1;
      scan_checker   <= 1'b0;
      scan_cycles    <= 8'd192;
      scan_base      <= 7'd4;
    end else begin
      clear_counts <= reg_write && reg_addr == ADDR_CONTROL && reg_wdata[2];
      scan_start   <= reg_write && reg_addr == ADDR_SCAN && reg_wdata[0];
      scan_next    <= reg_write && reg_addr == ADDR_SCAN && reg_wdata[1];
      if (reg_write)
        case (reg_addr)
          ADDR_CONTROL: begin
            run         <= reg_wdata[0];
            check_rules <= reg_wdata[1];
          end
          ADDR_CTLE:          ctle_peaking  <= reg_wdata[1:0];
          ADDR_TIMEOUTS: begin
            cal_timeout   <= reg_wdata[7:0];
            lock_timeout  <= reg_wdata[15:8];
            check_timeout <= reg_wdata[23:16];
          end
          ADDR_CAL: begin
            step_words    <= reg_wdata[7:0];
            settle_cycles <= reg_wdata[15:8];
          end
          ADDR_LEVEL: begin
            block_cycles   <= reg_wdata[11:0];
            discard_cycles <= reg_wdata[23:16];
            settle_pairs   <= reg_wdata[31:24];
          end
          ADDR_LEVEL_INIT: e_init <= reg_wdata[5:0];
          ADDR_MM: begin
            kp          <= reg_wdata[2:0];
            ki          <= reg_wdata[6:4];
            lock_dwell <= reg_wdata[15:8];
            mm_bias    <= reg_wdata[23:16];
          end
          ADDR_PI_INIT: pi_init <= reg_wdata[5:0];
          ADDR_MM_LOCK: begin
            kp_lock   <= reg_wdata[2:0];
            ki_lock   <= reg_wdata[6:4];
            bias_lock <= reg_wdata[23:16];
          end
          ADDR_SCAN: begin
            scan_rules   <= reg_wdata[2];
            scan_checker <= reg_wdata[3];
            scan_cycles  <= reg_wdata[15:8];
            scan_base    <= reg_wdata[22:16];
          end
          default: ;
        endcase
    end

  // Reads, registered
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reg_rdata <= '0;
    else
      case (reg_addr)
        ADDR_CONTROL:         reg_rdata <= {30'd0, check_rules, run};
        ADDR_STATUS:          reg_rdata <= {20'd0, seeded, settled, retried, state == STATE_RUN, cause, 1'b0, state};
        ADDR_CTLE:            reg_rdata <= {30'd0, ctle_peaking};
        ADDR_TIMEOUTS:        reg_rdata <= {8'd0, check_timeout, lock_timeout, cal_timeout};
        ADDR_CAL:             reg_rdata <= {16'd0, settle_cycles, step_words};
        ADDR_LEVEL:           reg_rdata <= {settle_pairs, discard_cycles, 4'd0, block_cycles};
        ADDR_LEVEL_INIT:      reg_rdata <= {26'd0, e_init};
        ADDR_MM:              reg_rdata <= {8'd0, mm_bias, lock_dwell, 1'b0, ki, 1'b0, kp};
        ADDR_PI_INIT:         reg_rdata <= {26'd0, pi_init};
        ADDR_MM_LOCK:         reg_rdata <= {8'd0, bias_lock, 9'd0, ki_lock, 1'b0, kp_lock};
        ADDR_SCAN:            reg_rdata <= {9'd0, scan_base, scan_cycles, 4'd0, scan_checker, scan_rules, 2'd0};
        ADDR_SCAN_STATUS:     reg_rdata <= {19'd0, scan_row, 6'd0, scan_ready, scan_busy};
        ADDR_SCAN_CELLS_0:    reg_rdata <= scan_filled ? scan_cells[31:0] : '0;
        ADDR_SCAN_CELLS_1:    reg_rdata <= scan_filled ? scan_cells[63:32] : '0;
        ADDR_SCAN_CELLS_2:    reg_rdata <= scan_filled ? scan_cells[95:64] : '0;
        ADDR_SCAN_CELLS_3:    reg_rdata <= scan_filled ? scan_cells[127:96] : '0;
        ADDR_PRBS_ERRORS:     reg_rdata <= prbs_errors;
        ADDR_PRBS_BITS:       reg_rdata <= prbs_bits;
        ADDR_RULE_VIOLATIONS: reg_rdata <= {16'd0, rule_violations};
        ADDR_LEVELS:          reg_rdata <= {2'd0, common_trim, 2'd0, d_code, 1'b0, e_minus, 1'b0, e_plus};
        ADDR_TRIMS_EVEN:      reg_rdata <= {2'd0, trims[41:36], 2'd0, trims[17:12], 2'd0, trims[11:6], 2'd0, trims[5:0]};
        ADDR_TRIMS_ODD:       reg_rdata <= {2'd0, trims[47:42], 2'd0, trims[35:30], 2'd0, trims[29:24], 2'd0, trims[23:18]};
        ADDR_PHASE:           reg_rdata <= {6'd0, phase};
        ADDR_FREQ:            reg_rdata <= {12'd0, freq};
        default:              reg_rdata <= '0;
      endcase

endmodule
