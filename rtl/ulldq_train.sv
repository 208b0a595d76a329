// Training of delay, duty, references and word rotation on the slicers' own bits.

module ulldq_train (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,

  // SETTINGS AND STARTING CODES
  input  logic [1:0]  de,
  input  logic [7:0]  settle,
  input  logic [7:0]  ui_codes,       // delay codes in one UI
  input  logic [5:0]  bank_ref_even,
  input  logic [5:0]  bank_ref_odd,
  input  logic [6:0]  bank_delay,
  input  logic [5:0]  bank_duty,
  input  logic [3:0]  bank_rotation,
  input  logic [2:0]  bank_latency,
  input  logic        codes_steady,

  // CHECK RESULTS, ONE A WORD
  input  logic        result_valid,
  input  logic        even_bad,
  input  logic        odd_bad,
  input  logic [15:0] rotation_match,
  output logic [2:0]  search_latency,

  // CODES
  output logic        active,
  output logic [5:0]  ref_even,
  output logic [5:0]  ref_odd,
  output logic [6:0]  delay,
  output logic [5:0]  duty,
  output logic        store,
  output logic [3:0]  rotation,
  output logic [2:0]  latency,
  output logic [7:0]  ui_out,

  // OUTCOME
  output logic        done,
  output logic        fail,
  output logic [2:0]  step
);

  localparam int COUNT_WORDS = 32;
  localparam int ROT_WORDS   = 16;
  localparam int FINE_LOOPS  = 8;
  localparam int REF_MIN     = 5;
  localparam logic signed [5:0] DUTY_TRIAL = 6'sd8;
  localparam logic [6:0] DELAY_TOP = 7'd127;
  localparam logic [6:0] REF_TOP   = 7'd63;

  localparam logic [2:0] STEP_COARSE = 3'd2;
  localparam logic [2:0] STEP_REF    = 3'd3;
  localparam logic [2:0] STEP_FINE   = 3'd4;
  localparam logic [2:0] STEP_ROT    = 3'd5;

  typedef enum logic [4:0] {
    T_IDLE, T_COARSE_SET, T_COARSE_EVAL,
    T_REF_SET, T_REF_EVAL, T_FINE_SET, T_FINE_EVAL, T_DIVIDE, T_DIVIDE_DONE,
    T_ROT_SET, T_ROT_WAIT, T_ROT_COUNT, T_ROT_EVAL, T_FINISH, T_FAIL,
    T_SCAN_START, T_SCAN_MOVE, T_SCAN_WAIT, T_SCAN_SETTLE, T_SCAN_COUNT, T_SCAN_POINT
  } train_t;

  train_t     state;
  train_t     scan_return;

  // SCAN ENGINE
  logic       scan_ref;               // 1: both references move, 0: delay moves
  logic [6:0] scan_lo;
  logic [6:0] scan_hi;
  logic [6:0] scan_code;
  logic [7:0] min_width;
  logic [7:0] word_count;
  logic       even_seen;
  logic       odd_seen;

  // RUN TRACKERS (index 0 even, 1 odd)
  logic       track_on     [2];
  logic       in_run       [2];
  logic       run_cut      [2];
  logic [6:0] run_start    [2];
  logic       found        [2];
  logic [6:0] best_centre  [2];
  logic [7:0] best_metric  [2];

  // PAIRS OF RUNS
  // A run of one slicer pairs with the other slicer's latest run when their
  // centres lie within half a UI. Only pairs whose fine window of half a UI
  // either side fits in the line are kept, and the widest weaker run wins.
  logic       last_valid   [2];
  logic [6:0] last_centre  [2];
  logic [7:0] last_width   [2];
  logic       pair_found;
  logic [6:0] pair_centre;
  logic [7:0] pair_metric;

  // LAST GOOD CODES
  logic [5:0] good_ref_even;
  logic [5:0] good_ref_odd;
  logic [6:0] good_delay;
  logic [5:0] good_duty;

  // STEP STATE
  logic [1:0]        coarse_try;
  logic [6:0]        window_centre;
  logic [1:0]        fine_phase;      // 0: duty 0, 1: trial, 2: loop
  logic              trial_flipped;
  logic [3:0]        fine_loops;
  logic signed [7:0] sep_first;
  logic signed [8:0] sep_change;
  logic signed [5:0] trial_code;
  logic [15:0]       rot_good;
  logic [4:0]        rot_words;

  // DIVIDER, ROUND(numerator / denominator) ON MAGNITUDES
  logic [12:0] div_dividend;
  logic [7:0]  div_divisor;
  logic [7:0]  div_remainder;
  logic [12:0] div_quotient;
  logic [3:0]  div_bits;
  logic        div_negative;

  // COMBINATIONAL HELPERS
  logic [5:0]        implied_ref;
  logic [5:0]        coarse_ref;
  logic [7:0]        half_ui;
  logic [7:0]        quarter_ui;
  logic signed [7:0] sep_now;
  logic [7:0]        sep_size;
  logic [6:0]        pair_mid;
  logic [7:0]        change_size;
  logic signed [13:0] numerator;
  logic [6:0]        window_lo;
  logic [6:0]        window_hi;
  logic [3:0]        rot_first;
  logic signed [6:0] duty_sum;
  logic signed [5:0] duty_next;
  logic [5:0]        div_q_clamped;

  always_comb begin
    case (de)
      2'd0:    implied_ref = 6'd27;
      2'd1:    implied_ref = 6'd30;
      2'd2:    implied_ref = 6'd32;
      default: implied_ref = 6'd37;
    endcase
    case (coarse_try)
      2'd1:    coarse_ref = implied_ref + 6'd8;
      2'd2:    coarse_ref = implied_ref - 6'd8;
      default: coarse_ref = implied_ref;
    endcase
  end

  assign half_ui    = {1'b0, ui_codes[7:1]};
  assign quarter_ui = {2'b0, ui_codes[7:2]};
  assign sep_now    = $signed({1'b0, best_centre[1]}) - $signed({1'b0, best_centre[0]});
  assign sep_size   = sep_now[7] ? 8'(-sep_now) : 8'(sep_now);
  assign pair_mid    = 7'(({1'b0, best_centre[0]} + {1'b0, best_centre[1]}) >> 1);
  assign change_size = 8'(sep_change[8] ? -sep_change : sep_change);
  assign numerator  = 14'(-(sep_now * trial_code));

  always_comb begin
    window_lo = ({1'b0, window_centre} > half_ui) ? 7'({1'b0, window_centre} - half_ui) : 7'd0;
    window_hi = ({1'b0, window_centre} + half_ui > {1'b0, DELAY_TOP}) ? DELAY_TOP
                                                                      : 7'({1'b0, window_centre} + half_ui);
  end

  always_comb begin
    rot_first = 4'd0;
    for (int r = 15; r >= 0; r--)
      if (rot_good[r])
        rot_first = 4'(r);
  end

  // RUN OF THE CURRENT POINT
  logic       point_bad  [2];
  logic [7:0] run_width  [2];
  logic [6:0] run_centre [2];

  logic       completes       [2];
  logic       partner_valid   [2];
  logic [6:0] partner_centre  [2];
  logic [7:0] partner_width   [2];
  logic [7:0] pair_gap        [2];
  logic [6:0] pair_mid_new    [2];
  logic [7:0] pair_metric_new [2];
  logic       pair_ok         [2];

  assign point_bad[0] = even_seen;
  assign point_bad[1] = odd_seen;

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      run_width[s]   = {1'b0, scan_code} - {1'b0, run_start[s]};
      run_centre[s]  = 7'(({1'b0, run_start[s]} + {1'b0, scan_code} - 8'd1) >> 1);
      completes[s]   = track_on[s] && in_run[s] && point_bad[s] && !run_cut[s] && run_width[s] >= min_width;
    end
    for (int s = 0; s < 2; s++) begin
      partner_valid[s]   = completes[1-s] || last_valid[1-s];
      partner_centre[s]  = completes[1-s] ? run_centre[1-s] : last_centre[1-s];
      partner_width[s]   = completes[1-s] ? run_width[1-s] : last_width[1-s];
      pair_gap[s]        = (run_centre[s] > partner_centre[s]) ? {1'b0, run_centre[s] - partner_centre[s]}
                                                               : {1'b0, partner_centre[s] - run_centre[s]};
      pair_mid_new[s]    = 7'(({1'b0, run_centre[s]} + {1'b0, partner_centre[s]}) >> 1);
      pair_metric_new[s] = (run_width[s] < partner_width[s]) ? run_width[s] : partner_width[s];
      pair_ok[s]         = completes[s] && partner_valid[s] && pair_gap[s] <= half_ui &&
                           {1'b0, pair_mid_new[s]} >= half_ui &&
                           {1'b0, pair_mid_new[s]} + half_ui <= {1'b0, DELAY_TOP};
    end
  end

  assign div_q_clamped = (div_quotient > 13'd63) ? 6'd63 : div_quotient[5:0];

  logic signed [6:0] duty_wide;

  assign duty_wide = {duty[5], duty};

  always_comb begin
    if (div_quotient == 13'd0)
      duty_sum = duty_wide + (div_negative ? -7'sd1 : 7'sd1);
    else if (div_negative)
      duty_sum = duty_wide - $signed({1'b0, div_q_clamped});
    else
      duty_sum = duty_wide + $signed({1'b0, div_q_clamped});
    if (duty_sum > 7'sd31)
      duty_next = 6'sd31;
    else if (duty_sum < -7'sd32)
      duty_next = -6'sd32;
    else
      duty_next = 6'(duty_sum);
  end

  // SEQUENCE
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= T_IDLE;
      scan_return    <= T_IDLE;
      scan_ref       <= 1'b0;
      scan_lo        <= 7'd0;
      scan_hi        <= 7'd0;
      scan_code      <= 7'd0;
      min_width      <= 8'd0;
      word_count     <= 8'd0;
      even_seen      <= 1'b0;
      odd_seen       <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        track_on[s]    <= 1'b0;
        in_run[s]      <= 1'b0;
        run_cut[s]     <= 1'b0;
        run_start[s]   <= 7'd0;
        found[s]       <= 1'b0;
        best_centre[s] <= 7'd0;
        best_metric[s] <= 8'd0;
        last_valid[s]  <= 1'b0;
        last_centre[s] <= 7'd0;
        last_width[s]  <= 8'd0;
      end
      pair_found     <= 1'b0;
      pair_centre    <= 7'd0;
      pair_metric    <= 8'd0;
      good_ref_even  <= 6'd0;
      good_ref_odd   <= 6'd0;
      good_delay     <= 7'd0;
      good_duty      <= 6'd0;
      coarse_try     <= 2'd0;
      window_centre  <= 7'd0;
      fine_phase     <= 2'd0;
      trial_flipped  <= 1'b0;
      fine_loops     <= 4'd0;
      sep_first      <= 8'sd0;
      sep_change     <= 9'sd0;
      trial_code     <= 6'sd0;
      rot_good       <= 16'd0;
      rot_words      <= 5'd0;
      div_dividend   <= 13'd0;
      div_divisor    <= 8'd0;
      div_remainder  <= 8'd0;
      div_quotient   <= 13'd0;
      div_bits       <= 4'd0;
      div_negative   <= 1'b0;
      search_latency <= 3'd0;
      active         <= 1'b0;
      ref_even       <= 6'd0;
      ref_odd        <= 6'd0;
      delay          <= 7'd0;
      duty           <= 6'd0;
      store          <= 1'b0;
      rotation       <= 4'd0;
      latency        <= 3'd0;
      ui_out         <= 8'd0;
      done           <= 1'b0;
      fail           <= 1'b0;
      step           <= 3'd0;
    end else begin
      store <= 1'b0;
      done  <= 1'b0;
      fail  <= 1'b0;

      if (cancel) begin
        state  <= T_IDLE;
        active <= 1'b0;
      end else begin
        case (state)
          T_IDLE: begin
            if (start) begin
              active        <= 1'b1;
              ref_even      <= bank_ref_even;
              ref_odd       <= bank_ref_odd;
              delay         <= bank_delay;
              duty          <= bank_duty;
              rotation      <= bank_rotation;
              latency       <= bank_latency;
              ui_out        <= ui_codes;
              good_ref_even <= bank_ref_even;
              good_ref_odd  <= bank_ref_odd;
              good_delay    <= bank_delay;
              good_duty     <= bank_duty;
              coarse_try    <= 2'd0;
              step          <= STEP_COARSE;
              state         <= T_COARSE_SET;
            end
          end

          // COARSE CENTRING
          T_COARSE_SET: begin
            ref_even      <= coarse_ref;
            ref_odd       <= coarse_ref;
            duty          <= 6'd0;
            scan_ref      <= 1'b0;
            scan_lo       <= 7'd0;
            scan_hi       <= DELAY_TOP;
            min_width     <= quarter_ui;
            track_on[0]   <= 1'b1;
            track_on[1]   <= 1'b1;
            scan_return   <= T_COARSE_EVAL;
            state         <= T_SCAN_START;
          end

          T_COARSE_EVAL: begin
            if (pair_found) begin
              delay         <= pair_centre;
              good_ref_even <= ref_even;
              good_ref_odd  <= ref_odd;
              good_delay    <= pair_centre;
              good_duty     <= 6'd0;
              step          <= STEP_REF;
              state         <= T_REF_SET;
            end else begin
              if (coarse_try == 2'd2)
                state <= T_FAIL;
              else
                state <= T_COARSE_SET;
              coarse_try <= coarse_try + 2'd1;
            end
          end

          // REFERENCE SCAN, BOTH SLICERS AT ONCE
          T_REF_SET: begin
            window_centre <= delay;
            scan_ref      <= 1'b1;
            scan_lo       <= 7'd0;
            scan_hi       <= REF_TOP;
            min_width     <= 8'(REF_MIN);
            track_on[0]   <= 1'b1;
            track_on[1]   <= 1'b1;
            scan_return   <= T_REF_EVAL;
            state         <= T_SCAN_START;
          end

          T_REF_EVAL: begin
            if (found[0] && found[1]) begin
              ref_even      <= best_centre[0][5:0];
              ref_odd       <= best_centre[1][5:0];
              good_ref_even <= best_centre[0][5:0];
              good_ref_odd  <= best_centre[1][5:0];
              fine_phase    <= 2'd0;
              fine_loops    <= 4'd0;
              trial_flipped <= 1'b0;
              duty          <= 6'd0;
              step          <= STEP_FINE;
              state         <= T_FINE_SET;
            end else begin
              state <= T_FAIL;
            end
          end

          // FINE CENTRING AND DUTY LOOP
          // Each scan stays within half a UI of the last midpoint, so both
          // slicers' runs come from the same UI.
          T_FINE_SET: begin
            scan_ref      <= 1'b0;
            scan_lo       <= window_lo;
            scan_hi       <= window_hi;
            min_width     <= quarter_ui;
            track_on[0]   <= 1'b1;
            track_on[1]   <= 1'b1;
            scan_return   <= T_FINE_EVAL;
            state         <= T_SCAN_START;
          end

          T_FINE_EVAL: begin
            if (!(found[0] && found[1])) begin
              if (fine_phase == 2'd1 && !trial_flipped) begin
                trial_flipped <= 1'b1;
                duty          <= 6'(-$signed(duty));
                state         <= T_FINE_SET;
              end else begin
                state <= T_FAIL;
              end
            end else begin
              good_delay    <= pair_mid;
              good_duty     <= duty;
              window_centre <= pair_mid;
              if (sep_size <= 8'd1) begin
                delay <= pair_mid;
                step  <= STEP_ROT;
                state <= T_ROT_SET;
              end else if (fine_phase == 2'd0) begin
                sep_first  <= sep_now;
                duty       <= sep_now[7] ? 6'(-DUTY_TRIAL) : 6'(DUTY_TRIAL);
                fine_phase <= 2'd1;
                state      <= T_FINE_SET;
              end else if (fine_phase == 2'd1) begin
                if (sep_now == sep_first) begin
                  state <= T_FAIL;
                end else begin
                  sep_change <= 9'(sep_now) - 9'(sep_first);
                  trial_code <= $signed(duty);
                  fine_phase <= 2'd2;
                  state      <= T_DIVIDE;
                end
              end else if (fine_loops == 4'(FINE_LOOPS - 1)) begin
                state <= T_FAIL;
              end else begin
                fine_loops <= fine_loops + 4'd1;
                state      <= T_DIVIDE;
              end
            end
          end

          // Duty step = -sep * trial / (change of sep over the trial), rounded.
          T_DIVIDE: begin
            if (div_bits == 4'd0) begin
              div_dividend  <= 13'(numerator[13] ? -numerator : numerator) + 13'(change_size >> 1);
              div_divisor   <= change_size;
              div_negative  <= numerator[13] ^ sep_change[8];
              div_remainder <= 8'd0;
              div_quotient  <= 13'd0;
              div_bits      <= 4'd13;
            end else begin
              if ({div_remainder, div_dividend[12]} >= {1'b0, div_divisor}) begin
                div_remainder <= 8'({div_remainder, div_dividend[12]} - {1'b0, div_divisor});
                div_quotient  <= {div_quotient[11:0], 1'b1};
              end else begin
                div_remainder <= {div_remainder[6:0], div_dividend[12]};
                div_quotient  <= {div_quotient[11:0], 1'b0};
              end
              div_dividend <= {div_dividend[11:0], 1'b0};
              div_bits     <= div_bits - 4'd1;
              if (div_bits == 4'd1)
                state <= T_DIVIDE_DONE;
            end
          end

          T_DIVIDE_DONE: begin
            duty  <= duty_next;
            state <= T_FINE_SET;
          end

          // ROTATION AND LATENCY SEARCH
          T_ROT_SET: begin
            search_latency <= 3'd0;
            state          <= T_ROT_WAIT;
            word_count     <= 8'd0;
          end

          T_ROT_WAIT: begin
            if (codes_steady && result_valid) begin
              if (word_count >= settle) begin
                rot_good  <= 16'hffff;
                rot_words <= 5'd0;
                state     <= T_ROT_COUNT;
              end else begin
                word_count <= word_count + 8'd1;
              end
            end
          end

          T_ROT_COUNT: begin
            if (result_valid) begin
              rot_good  <= rot_good & rotation_match;
              rot_words <= rot_words + 5'd1;
              if (rot_words == 5'(ROT_WORDS - 1))
                state <= T_ROT_EVAL;
            end
          end

          T_ROT_EVAL: begin
            if (rot_good != 16'd0) begin
              rotation <= rot_first;
              latency  <= search_latency;
              state    <= T_FINISH;
            end else if (search_latency == 3'd7) begin
              state <= T_FAIL;
            end else begin
              search_latency <= search_latency + 3'd1;
              word_count     <= 8'd0;
              state          <= T_ROT_WAIT;
            end
          end

          T_FINISH: begin
            store  <= 1'b1;
            done   <= 1'b1;
            active <= 1'b0;
            step   <= 3'd0;
            state  <= T_IDLE;
          end

          // A failed step puts back the codes of the last step that passed.
          T_FAIL: begin
            ref_even <= good_ref_even;
            ref_odd  <= good_ref_odd;
            delay    <= good_delay;
            duty     <= good_duty;
            store    <= 1'b1;
            fail     <= 1'b1;
            active   <= 1'b0;
            state    <= T_IDLE;
          end

          // SCAN POINTS
          T_SCAN_START: begin
            scan_code <= scan_lo;
            for (int s = 0; s < 2; s++) begin
              in_run[s]      <= 1'b0;
              found[s]       <= 1'b0;
              best_metric[s] <= 8'd0;
              last_valid[s]  <= 1'b0;
            end
            pair_found <= 1'b0;
            state <= T_SCAN_MOVE;
          end

          T_SCAN_MOVE: begin
            if (scan_ref) begin
              ref_even <= scan_code[5:0];
              ref_odd  <= scan_code[5:0];
            end else begin
              delay <= scan_code;
            end
            word_count <= 8'd0;
            state      <= T_SCAN_WAIT;
          end

          T_SCAN_WAIT: begin
            if (codes_steady)
              state <= T_SCAN_SETTLE;
          end

          T_SCAN_SETTLE: begin
            if (word_count == settle) begin
              word_count <= 8'd0;
              even_seen  <= 1'b0;
              odd_seen   <= 1'b0;
              state      <= T_SCAN_COUNT;
            end else if (result_valid) begin
              word_count <= word_count + 8'd1;
            end
          end

          T_SCAN_COUNT: begin
            if (result_valid) begin
              even_seen  <= even_seen | even_bad;
              odd_seen   <= odd_seen | odd_bad;
              word_count <= word_count + 8'd1;
              if (word_count == 8'(COUNT_WORDS - 1))
                state <= T_SCAN_POINT;
            end
          end

          // A run counts only if it is wide enough and touches neither end of the scan.
          T_SCAN_POINT: begin
            for (int s = 0; s < 2; s++) begin
              if (track_on[s]) begin
                if (!point_bad[s]) begin
                  if (!in_run[s]) begin
                    in_run[s]    <= 1'b1;
                    run_start[s] <= scan_code;
                    run_cut[s]   <= (scan_code == scan_lo);
                  end
                  if (scan_code == scan_hi)
                    in_run[s] <= 1'b0;
                end else if (in_run[s]) begin
                  in_run[s] <= 1'b0;
                  if (completes[s] && (!found[s] || run_width[s] > best_metric[s])) begin
                    found[s]       <= 1'b1;
                    best_centre[s] <= run_centre[s];
                    best_metric[s] <= run_width[s];
                  end
                  if (completes[s]) begin
                    last_valid[s]  <= 1'b1;
                    last_centre[s] <= run_centre[s];
                    last_width[s]  <= run_width[s];
                  end
                  if (pair_ok[s] && (!pair_found || pair_metric_new[s] > pair_metric)) begin
                    pair_found  <= 1'b1;
                    pair_centre <= pair_mid_new[s];
                    pair_metric <= pair_metric_new[s];
                  end
                end
              end
            end
            if (scan_code == scan_hi) begin
              state <= scan_return;
            end else begin
              scan_code <= scan_code + 7'd1;
              state     <= T_SCAN_MOVE;
            end
          end

          default: state <= T_IDLE;
        endcase
      end
    end
  end

endmodule
