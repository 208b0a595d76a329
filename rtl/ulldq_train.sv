// Training of delay, duty, references and word rotation on the slicers' own bits.

module ulldq_train (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        cancel,

  // SETTINGS AND STARTING CODES
  input  logic [1:0]  de,
  input  logic        rate_half,      // duty code moves neither slicer at 0.8 Gb/s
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
  localparam int UI_NOMINAL  = 50;    // a measured UI must lie within 0.75 and 1.5 of this
  localparam int TRIAL_SIZE = 16;    // duty codes of the trial, either sign
  localparam logic signed [5:0] DUTY_TRIAL = 6'(TRIAL_SIZE);
  localparam int TRIAL_MOVE = 12;     // expected odd move over the trial, in delay codes
  localparam logic [6:0] DELAY_TOP = 7'd127;
  localparam logic [6:0] REF_TOP   = 7'd63;

  localparam logic [2:0] STEP_COARSE = 3'd2;
  localparam logic [2:0] STEP_REF    = 3'd3;
  localparam logic [2:0] STEP_FINE   = 3'd4;
  localparam logic [2:0] STEP_ROT    = 3'd5;

  typedef enum logic [4:0] {
    T_IDLE, T_COARSE_SET, T_COARSE_EVAL,
    T_REF_SET, T_REF_EVAL, T_FINE_SET, T_FINE_SPAN, T_FINE_EVAL, T_PRODUCT, T_DIVIDE, T_DIVIDE_DONE,
    T_ROT_SET, T_ROT_WAIT, T_ROT_COUNT, T_ROT_EVAL, T_FINISH, T_FAIL,
    T_SCAN_START, T_SCAN_MOVE, T_SCAN_WAIT, T_SCAN_SETTLE, T_SCAN_COUNT, T_SCAN_POINT, T_SCAN_END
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
  logic [7:0] best_sum     [2];    // run's first plus last code, a centre in half codes
  logic [7:0] best_metric  [2];

  // PAIRS OF RUNS
  // A run of one slicer pairs with the other slicer's latest run when their
  // centres lie within half a UI. A pair whose runs both keep an eighth of a
  // UI from the line's ends beats any other, because an eye widens after
  // the reference scan and a run that then reaches an end is lost to the
  // fine scan. The fine windows are clipped at the ends rather than required
  // to fit in the line. Among pairs of the same kind the one whose midpoint
  // lies nearest the middle of the line wins, and the first of a tie. Width
  // is never compared, because two eyes one UI apart differ by a code or so
  // and a choice on it follows the noise.
  logic       last_valid   [2];
  logic [6:0] last_centre  [2];
  logic       last_clear   [2];
  logic       pair_found;
  logic [6:0] pair_even;
  logic [6:0] pair_odd;
  logic [7:0] pair_metric;            // clear of the ends, then nearness to the middle
  logic [6:0] coarse_mid;             // midpoint of the pair

  // UI FROM THE EDGES OF ONE SLICER'S RUNS
  // Like edges of one slicer's runs lie one UI apart, and a run cut by an end
  // of the line still has one true edge, so two runs in a 2 UI line suffice.
  logic       measure_ui;
  logic       ui_redone;
  logic [7:0] ui_gap;
  logic       ui_seen_valid;
  logic [7:0] ui_seen;
  logic       prev_end_ok   [2];
  logic [6:0] prev_end      [2];
  logic       prev_start_ok [2];
  logic [6:0] prev_start    [2];

  // LAST GOOD CODES
  logic [5:0] good_ref_even;
  logic [5:0] good_ref_odd;
  logic [6:0] good_delay;
  logic [5:0] good_duty;

  // STEP STATE
  logic [1:0]        coarse_try;
  logic [6:0]        window_centre [2];
  logic [6:0]        track_lo      [2];
  logic [6:0]        track_hi      [2];
  logic [1:0]        fine_phase;      // 0: duty 0, 1: trial, 2: loop
  logic              trial_flipped;
  logic [3:0]        fine_loops;
  logic signed [7:0] sep_first;
  logic signed [8:0] sep_change;
  logic              trial_negative;
  logic [15:0]       rot_good;
  logic [4:0]        rot_words;

  // DIVIDER, ROUND(numerator / denominator) ON MAGNITUDES
  // The product and the rounded dividend take a word clock each, because the
  // chain from the centres through both missed the word clock at ss.
  logic [12:0] product;               // magnitude of the separation times the trial code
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
  logic [7:0]        eighth_ui;
  logic [7:0]        window_reach;    // fine window, either side of its centre
  logic signed [7:0] sep_now_d;
  logic [7:0]        sep_size_d;
  logic [6:0]        pair_mid_d;
  logic signed [7:0] sep_now;         // registered copies of the above
  logic [7:0]        sep_size;
  logic [6:0]        pair_mid;
  logic signed [8:0] sep_half_d;      // odd minus even centre, half codes
  logic              sep_close_d;
  logic              sep_close;
  logic signed [8:0] trial_odd_wide;
  logic [6:0]        trial_odd_centre;
  logic [7:0]        change_size;
  logic [6:0]        window_lo [2];
  logic [6:0]        window_hi [2];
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

  assign half_ui    = {1'b0, ui_out[7:1]};
  assign quarter_ui = {2'b0, ui_out[7:2]};
  assign eighth_ui  = {3'b0, ui_out[7:3]};
  assign window_reach = half_ui + eighth_ui;
  assign sep_now_d    = $signed({1'b0, best_centre[1]}) - $signed({1'b0, best_centre[0]});
  assign sep_size_d   = sep_now_d[7] ? 8'(-sep_now_d) : 8'(sep_now_d);
  assign sep_half_d   = $signed({1'b0, best_sum[1]}) - $signed({1'b0, best_sum[0]});
  assign sep_close_d  = sep_half_d >= -9'sd2 && sep_half_d <= 9'sd2;

  // The mean of the two centres is rounded to the nearest code from their
  // half-code sums. Floored centres put the slicers about half a code early.
  assign pair_mid_d   = 7'((9'(best_sum[0]) + 9'(best_sum[1]) + 9'd2) >> 2);

  // The odd window follows the trial's expected move towards the even eye,
  // whatever the separation. One duty code moves the odd slicer 0.57 to 0.8
  // delay codes over the corners, so the window moves by three quarters of
  // the trial, which misses the eye by at most 4 codes for gains of 0.5 to 1.
  // The trial is 16 codes because the loop's gain comes from its move, read
  // from centres good to a code or so. A trial of 8 moved the odd eye about
  // 5 codes, which the centres read as 2 to 4, and the loop's first step
  // then overshot and put the eye past its window.
  always_comb begin
    trial_odd_wide = (sep_now < 8'sd0) ? $signed({2'b00, best_centre[1]}) + 9'(TRIAL_MOVE)
                                      : $signed({2'b00, best_centre[1]}) - 9'(TRIAL_MOVE);
    if (trial_odd_wide < 9'sd0)
      trial_odd_centre = 7'd0;
    else if (trial_odd_wide > 9'sd127)
      trial_odd_centre = DELAY_TOP;
    else
      trial_odd_centre = 7'(trial_odd_wide);
  end
  assign change_size = 8'(sep_change[8] ? -sep_change : sep_change);

  // Five eighths of a UI either side leave a wide eye room for the loop's
  // overshoot. Two whole runs of one slicer, one UI apart and each a quarter
  // UI wide, still cannot both fit in the window.
  always_comb begin
    for (int s = 0; s < 2; s++) begin
      window_lo[s] = ({1'b0, window_centre[s]} > window_reach) ? 7'({1'b0, window_centre[s]} - window_reach) : 7'd0;
      window_hi[s] = ({1'b0, window_centre[s]} + window_reach > {1'b0, DELAY_TOP})
                     ? DELAY_TOP : 7'({1'b0, window_centre[s]} + window_reach);
    end
  end

  always_comb begin
    rot_first = 4'd0;
    for (int r = 15; r >= 0; r--)
      if (rot_good[r])
        rot_first = 4'(r);
  end

  // RUN OF THE CURRENT POINT
  logic       point_bad  [2];
  logic [7:0] run_width_d       [2];
  logic [6:0] run_centre_d      [2];
  logic [7:0] run_sum_d         [2];
  logic       in_window_d       [2];
  logic       completes_d       [2];
  logic       run_ends_d        [2];
  logic       run_tops_d        [2];
  logic       run_clear_d       [2];
  logic [7:0] end_spacing_d     [2];
  logic [7:0] start_spacing_d   [2];
  logic       end_plausible_d   [2];
  logic       start_plausible_d [2];
  logic       partner_valid_d   [2];
  logic [6:0] partner_centre_d  [2];
  logic       partner_clear_d   [2];

  logic [7:0] run_width  [2];
  logic [6:0] run_centre [2];
  logic [7:0] run_sum    [2];

  logic       completes       [2];
  logic       partner_valid   [2];
  logic [6:0] partner_centre  [2];
  logic [7:0] pair_gap        [2];
  logic       run_clear       [2];
  logic       partner_clear   [2];
  logic [7:0] pair_sum        [2];
  logic [6:0] pair_offset     [2];    // twice the midpoint's distance from the middle
  logic [7:0] pair_metric_new [2];
  logic       pair_ok         [2];
  logic       in_window       [2];
  logic       run_ends        [2];
  logic       run_tops        [2];
  logic [7:0] end_spacing     [2];
  logic [7:0] start_spacing   [2];
  logic       end_plausible   [2];
  logic       start_plausible [2];
  logic [6:0] pair_even_new   [2];
  logic [6:0] pair_odd_new    [2];
  logic [7:0] start_gap       [2];    // from the assumed UI
  logic [7:0] end_gap         [2];

  assign point_bad[0] = even_seen;
  assign point_bad[1] = odd_seen;

  // The run measures are registered on the last counted word, so they take
  // that word's result ahead of the seen flags.
  logic point_bad_d [2];

  assign point_bad_d[0] = even_seen || (state == T_SCAN_COUNT && result_valid && even_bad);
  assign point_bad_d[1] = odd_seen || (state == T_SCAN_COUNT && result_valid && odd_bad);

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      run_width_d[s]       = {1'b0, scan_code} - {1'b0, run_start[s]};
      run_sum_d[s]         = {1'b0, run_start[s]} + {1'b0, scan_code} - 8'd1;
      run_centre_d[s]      = run_sum_d[s][7:1];
      in_window_d[s]       = scan_code >= track_lo[s] && scan_code <= track_hi[s];
      completes_d[s]       = track_on[s] && in_window_d[s] && in_run[s] && point_bad_d[s] && !run_cut[s] &&
                             run_width_d[s] >= min_width;
      run_ends_d[s]        = track_on[s] && in_window_d[s] && in_run[s] && point_bad_d[s] &&
                             run_width_d[s] >= min_width;
      run_tops_d[s]        = track_on[s] && in_window_d[s] && in_run[s] && !point_bad_d[s] && !run_cut[s] &&
                             scan_code == track_hi[s] && run_width_d[s] + 8'd1 >= min_width;
      run_clear_d[s]       = {1'b0, run_start[s]} >= eighth_ui && {1'b0, scan_code} + eighth_ui <= 8'd128;
      end_spacing_d[s]     = {1'b0, scan_code} - 8'd1 - {1'b0, prev_end[s]};
      start_spacing_d[s]   = {1'b0, run_start[s]} - {1'b0, prev_start[s]};
      end_plausible_d[s]   = prev_end_ok[s] && {end_spacing_d[s], 2'b00} >= 10'(UI_NOMINAL * 3) &&
                             {1'b0, end_spacing_d[s], 1'b0} <= 10'(UI_NOMINAL * 3);
      start_plausible_d[s] = prev_start_ok[s] && {start_spacing_d[s], 2'b00} >= 10'(UI_NOMINAL * 3) &&
                             {1'b0, start_spacing_d[s], 1'b0} <= 10'(UI_NOMINAL * 3);
    end
    for (int s = 0; s < 2; s++) begin
      partner_valid_d[s]  = completes_d[1-s] || last_valid[1-s];
      partner_centre_d[s] = completes_d[1-s] ? run_centre_d[1-s] : last_centre[1-s];
      partner_clear_d[s]  = completes_d[1-s] ? run_clear_d[1-s] : last_clear[1-s];
    end
  end

  // JUDGEMENT PIPELINE
  // The run measures of a scan point and the fine scan's results are
  // registered on every word clock and read one word clock later, in the
  // point and fine evaluation states, because each chain through both missed
  // the word clock at ss. The end state gives the fine results that word
  // clock. Coarse centring takes its midpoint and UI error from registers
  // written with the pair and the UI, so only a fine scan has the end state.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      sep_now    <= 8'sd0;
      sep_size   <= 8'd0;
      pair_mid   <= 7'd0;
      sep_close  <= 1'b0;
      for (int s = 0; s < 2; s++) begin
        run_width[s]       <= 8'd0;
        run_centre[s]      <= 7'd0;
        run_sum[s]         <= 8'd0;
        in_window[s]       <= 1'b0;
        completes[s]       <= 1'b0;
        run_ends[s]        <= 1'b0;
        run_tops[s]        <= 1'b0;
        run_clear[s]       <= 1'b0;
        end_spacing[s]     <= 8'd0;
        start_spacing[s]   <= 8'd0;
        end_plausible[s]   <= 1'b0;
        start_plausible[s] <= 1'b0;
        partner_valid[s]   <= 1'b0;
        partner_centre[s]  <= 7'd0;
        partner_clear[s]   <= 1'b0;
      end
    end else begin
      sep_now    <= sep_now_d;
      sep_size   <= sep_size_d;
      pair_mid   <= pair_mid_d;
      sep_close  <= sep_close_d;
      for (int s = 0; s < 2; s++) begin
        run_width[s]       <= run_width_d[s];
        run_centre[s]      <= run_centre_d[s];
        run_sum[s]         <= run_sum_d[s];
        in_window[s]       <= in_window_d[s];
        completes[s]       <= completes_d[s];
        run_ends[s]        <= run_ends_d[s];
        run_tops[s]        <= run_tops_d[s];
        run_clear[s]       <= run_clear_d[s];
        end_spacing[s]     <= end_spacing_d[s];
        start_spacing[s]   <= start_spacing_d[s];
        end_plausible[s]   <= end_plausible_d[s];
        start_plausible[s] <= start_plausible_d[s];
        partner_valid[s]   <= partner_valid_d[s];
        partner_centre[s]  <= partner_centre_d[s];
        partner_clear[s]   <= partner_clear_d[s];
      end
    end
  end

  always_comb begin
    for (int s = 0; s < 2; s++) begin
      pair_gap[s]        = (run_centre[s] > partner_centre[s]) ? {1'b0, run_centre[s] - partner_centre[s]}
                                                               : {1'b0, partner_centre[s] - run_centre[s]};
      pair_sum[s]        = {1'b0, run_centre[s]} + {1'b0, partner_centre[s]};
      pair_offset[s]     = 7'((pair_sum[s] > {1'b0, DELAY_TOP}) ? pair_sum[s] - {1'b0, DELAY_TOP}
                                                                : {1'b0, DELAY_TOP} - pair_sum[s]);
      pair_metric_new[s] = {run_clear[s] && partner_clear[s], DELAY_TOP - pair_offset[s]};
      pair_even_new[s]   = (s == 0) ? run_centre[s] : partner_centre[s];
      pair_odd_new[s]    = (s == 0) ? partner_centre[s] : run_centre[s];
      pair_ok[s]         = completes[s] && partner_valid[s] && pair_gap[s] <= half_ui;
      start_gap[s]       = (start_spacing[s] > ui_out) ? start_spacing[s] - ui_out : ui_out - start_spacing[s];
      end_gap[s]         = (end_spacing[s] > ui_out) ? end_spacing[s] - ui_out : ui_out - end_spacing[s];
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
        best_sum[s]    <= 8'd0;
        best_metric[s] <= 8'd0;
        last_valid[s]  <= 1'b0;
        last_centre[s] <= 7'd0;
        last_clear[s]  <= 1'b0;
        prev_end_ok[s]   <= 1'b0;
        prev_end[s]      <= 7'd0;
        prev_start_ok[s] <= 1'b0;
        prev_start[s]    <= 7'd0;
      end
      pair_found     <= 1'b0;
      pair_even      <= 7'd0;
      pair_odd       <= 7'd0;
      coarse_mid     <= 7'd0;
      measure_ui     <= 1'b0;
      ui_redone      <= 1'b0;
      ui_seen_valid  <= 1'b0;
      ui_seen        <= 8'd0;
      ui_gap         <= 8'd0;
      pair_metric    <= 8'd0;
      good_ref_even  <= 6'd0;
      good_ref_odd   <= 6'd0;
      good_delay     <= 7'd0;
      good_duty      <= 6'd0;
      coarse_try     <= 2'd0;
      for (int s = 0; s < 2; s++) begin
        window_centre[s] <= 7'd0;
        track_lo[s]      <= 7'd0;
        track_hi[s]      <= 7'd0;
      end
      fine_phase     <= 2'd0;
      trial_flipped  <= 1'b0;
      fine_loops     <= 4'd0;
      sep_first      <= 8'sd0;
      sep_change     <= 9'sd0;
      trial_negative <= 1'b0;
      rot_good       <= 16'd0;
      rot_words      <= 5'd0;
      product        <= 13'd0;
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
              ui_redone     <= 1'b0;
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
            measure_ui    <= 1'b1;
            track_on[0]   <= 1'b1;
            track_on[1]   <= 1'b1;
            track_lo[0]   <= 7'd0;
            track_lo[1]   <= 7'd0;
            track_hi[0]   <= DELAY_TOP;
            track_hi[1]   <= DELAY_TOP;
            scan_return   <= T_COARSE_EVAL;
            state         <= T_SCAN_START;
          end

          T_COARSE_EVAL: begin
            measure_ui <= 1'b0;
            // A UI far from the one the sweep assumed repeats the sweep, because
            // the pairing and the minimum width both depend on it.
            if (ui_seen_valid && !ui_redone && ui_gap > {3'b000, ui_out[7:3]}) begin
              ui_out    <= ui_seen;
              ui_redone <= 1'b1;
              state     <= T_COARSE_SET;
            end else if (pair_found) begin
              delay            <= coarse_mid;
              window_centre[0] <= pair_even;
              window_centre[1] <= pair_odd;
              if (ui_seen_valid)
                ui_out <= ui_seen;
              good_ref_even <= ref_even;
              good_ref_odd  <= ref_odd;
              good_delay    <= coarse_mid;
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
            scan_ref      <= 1'b1;
            scan_lo       <= 7'd0;
            scan_hi       <= REF_TOP;
            min_width     <= 8'(REF_MIN);
            track_on[0]   <= 1'b1;
            track_on[1]   <= 1'b1;
            track_lo[0]   <= 7'd0;
            track_lo[1]   <= 7'd0;
            track_hi[0]   <= REF_TOP;
            track_hi[1]   <= REF_TOP;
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
          // Each slicer is judged only within five eighths of a UI of its own
          // last centre, and the two centres started as a pair, so both runs come
          // from the same UI. At 0.8 Gb/s the duty adjuster sits ahead of the
          // RX div2, which takes rising edges only, so the first scan ends the
          // step there with the delay at the mean and duty 0.
          T_FINE_SET: begin
            scan_ref      <= 1'b0;
            min_width     <= quarter_ui;
            track_on[0]   <= 1'b1;
            track_on[1]   <= 1'b1;
            track_lo[0]   <= window_lo[0];
            track_lo[1]   <= window_lo[1];
            track_hi[0]   <= window_hi[0];
            track_hi[1]   <= window_hi[1];
            scan_return   <= T_FINE_EVAL;
            state         <= T_FINE_SPAN;
          end

          // The scan spans both windows, taken from the registered windows
          // to keep the window arithmetic and the comparison apart.
          T_FINE_SPAN: begin
            scan_lo <= (track_lo[0] < track_lo[1]) ? track_lo[0] : track_lo[1];
            scan_hi <= (track_hi[0] > track_hi[1]) ? track_hi[0] : track_hi[1];
            state   <= T_SCAN_START;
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
              good_delay       <= pair_mid;
              good_duty        <= duty;
              window_centre[0] <= best_centre[0];
              window_centre[1] <= (fine_phase == 2'd0) ? trial_odd_centre : best_centre[0];
              if (sep_close || rate_half) begin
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
                  sep_change     <= 9'(sep_now) - 9'(sep_first);
                  trial_negative <= duty[5];
                  fine_phase     <= 2'd2;
                  state          <= T_PRODUCT;
                end
              end else if (fine_loops == 4'(FINE_LOOPS - 1)) begin
                state <= T_FAIL;
              end else begin
                fine_loops <= fine_loops + 4'd1;
                state      <= T_PRODUCT;
              end
            end
          end

          // Duty step = -sep * trial / (change of sep over the trial), rounded.
          // The trial code is always TRIAL_SIZE of either sign, so the product
          // needs no multiplier.
          T_PRODUCT: begin
            product      <= 13'(sep_size * TRIAL_SIZE);
            div_negative <= (sep_size != 8'd0 && sep_now[7] == trial_negative) ^ sep_change[8];
            div_divisor  <= change_size;
            state        <= T_DIVIDE;
          end

          T_DIVIDE: begin
            if (div_bits == 4'd0) begin
              div_dividend  <= product + 13'(div_divisor >> 1);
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
              prev_end_ok[s]   <= 1'b0;
              prev_start_ok[s] <= 1'b0;
            end
            pair_found    <= 1'b0;
            ui_seen_valid <= 1'b0;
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

          // A run counts only if it is wide enough and touches neither end of its window.
          T_SCAN_POINT: begin
            for (int s = 0; s < 2; s++) begin
              if (measure_ui && run_ends[s]) begin
                prev_end_ok[s] <= 1'b1;
                prev_end[s]    <= scan_code - 7'd1;
                if (!run_cut[s]) begin
                  prev_start_ok[s] <= 1'b1;
                  prev_start[s]    <= run_start[s];
                end
              end
              if (measure_ui && ((run_ends[s] && !run_cut[s]) || run_tops[s]) && start_plausible[s]) begin
                ui_seen_valid <= 1'b1;
                ui_seen       <= start_spacing[s];
                ui_gap        <= start_gap[s];
              end
              if (measure_ui && run_ends[s] && end_plausible[s]) begin
                ui_seen_valid <= 1'b1;
                ui_seen       <= end_spacing[s];
                ui_gap        <= end_gap[s];
              end

              if (track_on[s] && in_window[s]) begin
                if (!point_bad[s]) begin
                  if (!in_run[s]) begin
                    in_run[s]    <= 1'b1;
                    run_start[s] <= scan_code;
                    run_cut[s]   <= (scan_code == track_lo[s]);
                  end
                  if (scan_code == track_hi[s])
                    in_run[s] <= 1'b0;
                end else if (in_run[s]) begin
                  in_run[s] <= 1'b0;
                  if (completes[s] && (!found[s] || run_width[s] > best_metric[s])) begin
                    found[s]       <= 1'b1;
                    best_centre[s] <= run_centre[s];
                    best_sum[s]    <= run_sum[s];
                    best_metric[s] <= run_width[s];
                  end
                  if (completes[s]) begin
                    last_valid[s]  <= 1'b1;
                    last_centre[s] <= run_centre[s];
                    last_clear[s]  <= run_clear[s];
                  end
                  if (pair_ok[s] && (!pair_found || pair_metric_new[s] > pair_metric)) begin
                    pair_found  <= 1'b1;
                    pair_even   <= pair_even_new[s];
                    pair_odd    <= pair_odd_new[s];
                    pair_metric <= pair_metric_new[s];
                    coarse_mid  <= pair_sum[s][7:1];
                  end
                end
              end
            end
            if (scan_code == scan_hi && scan_return == T_FINE_EVAL) begin
              state <= T_SCAN_END;
            end else if (scan_code == scan_hi) begin
              state <= scan_return;
            end else begin
              scan_code <= scan_code + 7'd1;
              state     <= T_SCAN_MOVE;
            end
          end

          T_SCAN_END: state <= scan_return;

          default: state <= T_IDLE;
        endcase
      end
    end
  end

endmodule
