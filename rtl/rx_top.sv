// Receive logic top

module rx_top (
  input  logic        clk2g,
  input  logic        rst_n,
  input  logic [7:0]  data_in,
  input  logic [7:0]  hi_in,
  input  logic [7:0]  err_in,
  input  logic [7:0]  zero_in,
  output logic        clk500,
  input  logic        reg_write,
  input  logic [7:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  output logic [31:0] reg_rdata,
  output logic [5:0]  pi_gray,
  output logic [5:0]  d_code,
  output logic [6:0]  e_code,
  output logic [5:0]  trim_even_hi,
  output logic [5:0]  trim_even_lo,
  output logic [5:0]  trim_even_err,
  output logic [5:0]  trim_odd_hi,
  output logic [5:0]  trim_odd_lo,
  output logic [5:0]  trim_odd_err,
  output logic [5:0]  trim_even_zero,
  output logic [5:0]  trim_odd_zero,
  output logic [1:0]  ctle_pk,
  output logic        ctle_cal,
  output logic [2:0]  state
);

  import rx_pkg::*;

  logic        rst500_n;
  logic [31:0] data_word, hi_word, err_word, zero_word;

  // Register fields
  logic        run, check_rules, clear_counts;
  logic [7:0]  cal_timeout, lock_timeout, check_timeout;
  logic [7:0]  step_words, settle_cycles;
  logic [11:0] block_cycles;
  logic [7:0]  discard_cycles, settle_pairs;
  logic [5:0]  e_init;
  logic [2:0]  kp, ki;
  logic [7:0]  lock_dwell, mm_bias;
  logic [2:0]  kp_lock, ki_lock;
  logic [7:0]  bias_lock;
  logic        acquiring;
  logic [5:0]  pi_init;
  logic        scan_start, scan_next, scan_rules, scan_checker;
  logic [7:0]  scan_cycles;
  logic [6:0]  scan_base;

  // Sequencer controls
  logic [3:0]  cause;
  logic        retried;
  logic        cal_clear, cal_active, cal_done, cal_fail;
  logic [2:0]  cal_fail_slicer;
  logic        level_clear, level_start, level_restart, level_active;
  logic        loop_on, integrate, slew, clear_freq;
  logic [5:0]  slew_target;
  logic        checker_enable, count_enable, count_clear;

  // Loop state
  logic [47:0] cal_trims;
  logic [47:0] trims;
  logic        settled;
  logic [6:0]  level_e, e_plus, e_minus;
  logic [5:0]  level_d, common_trim;
  logic [5:0]  pi_code;
  logic [25:0] phase;
  logic [19:0] freq;
  logic        code_moves;

  // Eye scan
  logic        scan_hold, scan_level_hold, scan_e_override;
  logic [6:0]  scan_e;
  logic [5:0]  scan_pi;
  logic        scan_busy, scan_ready;
  logic [4:0]  scan_row;
  logic        scan_filled;
  logic [127:0] scan_cells;
  logic [15:0] prbs_mismatches;

  // Checker and rule violations
  logic        seeded, prbs_clean;
  logic [31:0] prbs_errors, prbs_bits;
  logic [31:0] level_plus, level_minus, violations;
  logic        last_plus, last_minus;
  logic        rule_clean;
  logic [15:0] rule_violations;
  logic [16:0] violation_sum;

  deser2g deser (
    .clk2g     (clk2g),
    .rst_n     (rst_n),
    .data_in   (data_in),
    .hi_in     (hi_in),
    .err_in    (err_in),
    .zero_in   (zero_in),
    .clk500    (clk500),
    .rst500_n  (rst500_n),
    .data_word (data_word),
    .hi_word   (hi_word),
    .err_word  (err_word),
    .zero_word (zero_word)
  );

  regs registers (
    .clk             (clk500),
    .rst_n           (rst500_n),
    .reg_write       (reg_write),
    .reg_addr        (reg_addr),
    .reg_wdata       (reg_wdata),
    .reg_rdata       (reg_rdata),
    .run             (run),
    .check_rules     (check_rules),
    .clear_counts    (clear_counts),
    .ctle_peaking    (ctle_pk),
    .cal_timeout     (cal_timeout),
    .lock_timeout    (lock_timeout),
    .check_timeout   (check_timeout),
    .step_words      (step_words),
    .settle_cycles   (settle_cycles),
    .block_cycles    (block_cycles),
    .discard_cycles  (discard_cycles),
    .settle_pairs    (settle_pairs),
    .e_init          (e_init),
    .kp              (kp),
    .ki              (ki),
    .lock_dwell      (lock_dwell),
    .mm_bias         (mm_bias),
    .kp_lock         (kp_lock),
    .ki_lock         (ki_lock),
    .bias_lock       (bias_lock),
    .pi_init         (pi_init),
    .scan_start      (scan_start),
    .scan_next       (scan_next),
    .scan_rules      (scan_rules),
    .scan_checker    (scan_checker),
    .scan_cycles     (scan_cycles),
    .scan_base       (scan_base),
    .state           (state),
    .cause           (cause),
    .retried         (retried),
    .settled         (settled),
    .seeded          (seeded),
    .prbs_errors     (prbs_errors),
    .prbs_bits       (prbs_bits),
    .rule_violations (rule_violations),
    .e_plus          (e_plus),
    .e_minus         (e_minus),
    .d_code          (level_d),
    .common_trim     (common_trim),
    .trims           (trims),
    .phase           (phase),
    .freq            (freq),
    .scan_busy       (scan_busy),
    .scan_ready      (scan_ready),
    .scan_row        (scan_row),
    .scan_filled     (scan_filled),
    .scan_cells      (scan_cells)
  );

  sequencer control (
    .clk             (clk500),
    .rst_n           (rst500_n),
    .run             (run),
    .check_rules     (check_rules),
    .cal_timeout     (cal_timeout),
    .lock_timeout    (lock_timeout),
    .check_timeout   (check_timeout),
    .lock_dwell      (lock_dwell),
    .cal_done        (cal_done),
    .cal_fail        (cal_fail),
    .cal_fail_slicer (cal_fail_slicer),
    .level_settled   (settled),
    .prbs_clean      (prbs_clean),
    .rule_clean      (rule_clean),
    .pi_code         (pi_code),
    .pi_init         (pi_init),
    .state           (state),
    .cause           (cause),
    .retried         (retried),
    .cal_clear       (cal_clear),
    .cal_active      (cal_active),
    .level_clear     (level_clear),
    .level_start     (level_start),
    .level_restart   (level_restart),
    .level_active    (level_active),
    .loop_on         (loop_on),
    .integrate       (integrate),
    .slew            (slew),
    .slew_target     (slew_target),
    .clear_freq      (clear_freq),
    .checker_enable  (checker_enable),
    .count_enable    (count_enable),
    .count_clear     (count_clear)
  );

  offset_cal calibration (
    .clk           (clk500),
    .rst_n         (rst500_n),
    .clear         (cal_clear),
    .active        (cal_active),
    .data_pair     (data_word[1:0]),
    .hi_pair       (hi_word[1:0]),
    .err_pair      (err_word[1:0]),
    .zero_pair     (zero_word[1:0]),
    .step_words    (step_words),
    .settle_cycles (settle_cycles),
    .done          (cal_done),
    .fail          (cal_fail),
    .fail_slicer   (cal_fail_slicer),
    .trims         (cal_trims)
  );

  level_adapt levels (
    .clk            (clk500),
    .rst_n          (rst500_n),
    .clear          (level_clear),
    .start          (level_start),
    .restart        (level_restart),
    .active         (level_active && !scan_level_hold),
    .data_word      (data_word),
    .hi_word        (hi_word),
    .err_word       (err_word),
    .block_cycles   (block_cycles),
    .discard_cycles (discard_cycles),
    .settle_pairs   (settle_pairs),
    .e_init         (e_init),
    .settled        (settled),
    .e_code         (level_e),
    .e_plus_code    (e_plus),
    .e_minus_code   (e_minus),
    .d_code         (level_d),
    .common_trim    (common_trim)
  );

  // Acquisition gains and bias in the first LOCK, tracking ones in the retry and after
  assign acquiring = state == STATE_LOCK && !retried;

  mm_cdr clock_loop (
    .clk        (clk500),
    .rst_n      (rst500_n),
    .loop_on    (loop_on),
    .integrate  (integrate),
    .hold       (scan_hold),
    .slew       (slew),
    .target     (slew_target),
    .clear_freq (clear_freq),
    .data_word  (data_word),
    .hi_word    (hi_word),
    .zero_word  (zero_word),
    .kp         (acquiring ? kp_lock : kp),
    .ki         (acquiring ? ki_lock : ki),
    .bias       (acquiring ? bias_lock : mm_bias),
    .pi_code    (pi_code),
    .code_moves (code_moves),
    .phase      (phase),
    .freq       (freq)
  );

  prbs7_chk prbs_check (
    .clk          (clk500),
    .rst_n        (rst500_n),
    .enable       (checker_enable),
    .count_enable (count_enable),
    .clear        (count_clear || clear_counts),
    .pause        (scan_hold),
    .data         (data_word),
    .seeded       (seeded),
    .word_clean   (prbs_clean),
    .mismatches   (prbs_mismatches),
    .error_count  (prbs_errors),
    .bit_count    (prbs_bits)
  );

  // Duobinary rule violations, +H next to -H, across word boundaries too
  assign level_plus  = hi_word & ~data_word;
  assign level_minus = ~hi_word & ~data_word;
  assign violations  = (level_plus & {level_minus[30:0], last_minus}) |
                       (level_minus & {level_plus[30:0], last_plus});
  assign rule_clean  = violations == 32'd0;

  assign violation_sum = {1'b0, rule_violations} + {11'd0, popcount32(violations)};

  always_ff @(posedge clk500 or negedge rst500_n)
    if (!rst500_n) begin
      last_plus       <= 1'b0;
      last_minus      <= 1'b0;
      rule_violations <= '0;
    end else begin
      last_plus  <= level_plus[31];
      last_minus <= level_minus[31];
      if (count_clear || clear_counts)
        rule_violations <= '0;
      else if (count_enable && !scan_hold)
        rule_violations <= violation_sum[16] ? '1 : violation_sum[15:0];
    end

  // Scan in RUN only, E and the PI code overridden at the pins
  eye_scan scan (
    .clk         (clk500),
    .rst_n       (rst500_n),
    .enable      (state == STATE_RUN),
    .start       (scan_start),
    .next        (scan_next),
    .rules_on    (scan_rules),
    .checker_on  (scan_checker),
    .cell_cycles (scan_cycles),
    .base_row    (scan_base),
    .loop_code   (pi_code),
    .loop_moves  (code_moves),
    .data_word   (data_word[15:0]),
    .hi_word     (hi_word[15:0]),
    .err_word    (err_word[15:0]),
    .violations  (violations[15:0]),
    .mismatches  (prbs_mismatches),
    .hold        (scan_hold),
    .level_hold  (scan_level_hold),
    .e_override  (scan_e_override),
    .e_code      (scan_e),
    .pi_code     (scan_pi),
    .busy        (scan_busy),
    .row_ready   (scan_ready),
    .row         (scan_row),
    .filled      (scan_filled),
    .cells       (scan_cells)
  );

  // Trims with the common part, clamped to -31..+31
  for (genvar i = 0; i < 8; i++) begin : trim_clamp
    logic signed [6:0] sum;
    assign sum = {cal_trims[6 * i + 5], cal_trims[6 * i +: 6]} + {common_trim[5], common_trim};
    assign trims[6 * i +: 6] = sum > 7'sd31 ? TRIM_MAX : sum < -7'sd31 ? TRIM_MIN : sum[5:0];
  end

  // Pins straight from flip-flops, each through its one format conversion
  always_ff @(posedge clk500 or negedge rst500_n)
    if (!rst500_n) begin
      pi_gray       <= '0;
      d_code        <= '0;
      e_code        <= '0;
      trim_even_hi  <= '0;
      trim_even_lo  <= '0;
      trim_even_err <= '0;
      trim_odd_hi   <= '0;
      trim_odd_lo   <= '0;
      trim_odd_err  <= '0;
      trim_even_zero <= '0;
      trim_odd_zero  <= '0;
      ctle_cal      <= 1'b0;
    end else begin
      pi_gray       <= pi_to_pins(scan_pi);
      d_code        <= level_d;
      e_code        <= e_to_pins(scan_e_override ? scan_e : level_e);
      trim_even_hi  <= trim_to_pins(trims[6 * SLICER_EVEN_HI +: 6]);
      trim_even_lo  <= trim_to_pins(trims[6 * SLICER_EVEN_LO +: 6]);
      trim_even_err <= trim_to_pins(trims[6 * SLICER_EVEN_ERR +: 6]);
      trim_odd_hi   <= trim_to_pins(trims[6 * SLICER_ODD_HI +: 6]);
      trim_odd_lo   <= trim_to_pins(trims[6 * SLICER_ODD_LO +: 6]);
      trim_odd_err  <= trim_to_pins(trims[6 * SLICER_ODD_ERR +: 6]);
      trim_even_zero <= trim_to_pins(trims[6 * SLICER_EVEN_ZERO +: 6]);
      trim_odd_zero  <= trim_to_pins(trims[6 * SLICER_ODD_ZERO +: 6]);
      ctle_cal      <= cal_active;
    end

endmodule
