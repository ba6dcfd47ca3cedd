// Training sequencer

module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  input  logic        check_rules,
  input  logic [7:0]  cal_timeout,
  input  logic [7:0]  lock_timeout,
  input  logic [7:0]  check_timeout,
  input  logic [7:0]  lock_dwell,
  input  logic        cal_done,
  input  logic        cal_fail,
  input  logic [2:0]  cal_fail_slicer,
  input  logic        level_settled,
  input  logic        prbs_clean,
  input  logic        rule_clean,
  input  logic [5:0]  pi_code,
  input  logic [5:0]  pi_init,
  output logic [2:0]  state,
  output logic [3:0]  cause,
  output logic        retried,
  output logic        cal_clear,
  output logic        cal_active,
  output logic        level_clear,
  output logic        level_start,
  output logic        level_restart,
  output logic        level_active,
  output logic        loop_on,
  output logic        integrate,
  output logic        slew,
  output logic [5:0]  slew_target,
  output logic        clear_freq,
  output logic        checker_enable,
  output logic        count_enable,
  output logic        count_clear
);

  import rx_pkg::*;

  logic [17:0] timer;
  logic [7:0]  timeout;
  logic [15:0] dwell;
  logic [7:0]  clean_words;
  logic        walking;
  logic        timed_out;
  logic        word_clean;

  // Time-outs count in units of 1024 cycles
  assign timeout    = state == STATE_CAL ? cal_timeout : state == STATE_LOCK ? lock_timeout : check_timeout;
  assign timed_out  = timer[17:10] == timeout;
  assign word_clean = check_rules ? rule_clean : prbs_clean;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= STATE_RESET;
      cause         <= CAUSE_NONE;
      retried       <= 1'b0;
      timer         <= '0;
      dwell         <= '0;
      clean_words   <= '0;
      walking       <= 1'b0;
      slew_target   <= '0;
      level_start   <= 1'b0;
      level_restart <= 1'b0;
      count_clear   <= 1'b0;
    end else begin
      level_start   <= 1'b0;
      level_restart <= 1'b0;
      count_clear   <= 1'b0;
      timer <= timer + 18'd1;

      if (!run) begin
        state <= STATE_RESET;
        timer <= '0;
      end else begin
        case (state)
          STATE_RESET: begin
            state       <= STATE_CAL;
            cause       <= CAUSE_NONE;
            retried     <= 1'b0;
            timer       <= '0;
          end

          STATE_CAL: begin
            if (cal_fail) begin
              state <= STATE_FAIL;
              cause <= CAUSE_TRIM_END | {1'b0, cal_fail_slicer};
            end else if (cal_done) begin
              state       <= STATE_LOCK;
              timer       <= '0;
              dwell       <= '0;
              walking     <= 1'b1;
              level_start <= 1'b1;
            end else if (timed_out) begin
              state <= STATE_FAIL;
              cause <= CAUSE_CAL_TIMEOUT;
            end
          end

          STATE_LOCK: begin
            if (walking && pi_code == slew_target)
              walking <= 1'b0;
            if (integrate)
              dwell <= dwell + 16'd1;

            if (timed_out) begin
              if (retried) begin
                state <= STATE_FAIL;
                cause <= CAUSE_LOCK_TIMEOUT;
              end else begin
                retried       <= 1'b1;
                timer         <= '0;
                dwell         <= '0;
                walking       <= 1'b1;
                slew_target   <= pi_code + 6'd16;
                level_restart <= 1'b1;
              end
            end else if (integrate && dwell[15:8] == lock_dwell) begin
              state       <= STATE_CHECK;
              timer       <= '0;
              clean_words <= '0;
            end
          end

          STATE_CHECK: begin
            clean_words <= word_clean ? clean_words + 8'd1 : 8'd0;

            if (timed_out) begin
              if (retried) begin
                state <= STATE_FAIL;
                cause <= CAUSE_CHECK_TIMEOUT;
              end else begin
                state         <= STATE_LOCK;
                retried       <= 1'b1;
                timer         <= '0;
                dwell         <= '0;
                walking       <= 1'b1;
                slew_target   <= pi_code + 6'd16;
                level_restart <= 1'b1;
              end
            end else if (word_clean && clean_words == 8'hff) begin
              state       <= STATE_RUN;
              count_clear <= 1'b1;
            end
          end

          default: ;
        endcase
      end

      // Walk to the initial code while idle or calibrating
      if (state == STATE_RESET || state == STATE_CAL)
        slew_target <= pi_init;
    end

  assign cal_clear      = state == STATE_RESET;
  assign cal_active     = state == STATE_CAL;
  assign level_clear    = state == STATE_RESET || state == STATE_CAL;
  assign level_active   = state == STATE_LOCK || state == STATE_CHECK || state == STATE_RUN;
  assign loop_on        = level_active && !walking;
  assign integrate      = loop_on && level_settled;
  assign slew           = state == STATE_RESET || state == STATE_CAL || (state == STATE_LOCK && walking);
  assign clear_freq     = slew;
  assign checker_enable = state == STATE_CHECK || state == STATE_RUN;
  assign count_enable   = state == STATE_RUN;

endmodule
