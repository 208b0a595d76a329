// PRBS7 generator, per-slicer self-synchronising check and the locked word checker.

module ulldq_prbs (
  input  logic        wclk,
  input  logic        rst_n,

  // GENERATOR
  input  logic        tx_advance,     // the TX takes a word this cycle
  input  logic        seed_load,      // restart the generator from seed
  input  logic [6:0]  seed,
  output logic [15:0] gen_word,

  // RECEIVED WORDS
  input  logic        word_valid,
  input  logic [15:0] rx_raw,         // bit 0 received first, even bits from the even slicer
  input  logic [3:0]  rotation,
  output logic        aligned_valid,
  output logic [15:0] aligned_word,

  // SLICER CHECK, ONE RESULT A WORD
  output logic        even_bad,
  output logic        odd_bad,

  // ROTATION SEARCH
  input  logic [2:0]  search_latency,
  output logic [15:0] rotation_match,

  // LOCKED CHECKER
  input  logic        check_off,      // mission data or reset, checker idle
  input  logic        lock_req,       // seed at the next word that matches the generator
  input  logic [2:0]  latency,
  input  logic        wake_start,
  input  logic        clear,
  output logic        locked,
  output logic        lock_fail,
  output logic        check_error,
  output logic        wake_fail,
  output logic [15:0] error_count,
  output logic [7:0]  wake_words
);

  localparam int LOCK_WORDS = 64;
  localparam int WAKE_LIMIT = 64;

  // PRBS7, x^7 + x^6 + 1. State bit 6 is the newest bit.
  function automatic logic [15:0] prbs_next16(input logic [6:0] start);
    logic [6:0] lfsr;
    logic       bit_out;
    lfsr = start;
    for (int i = 0; i < 16; i++) begin
      bit_out = lfsr[1] ^ lfsr[0];
      prbs_next16[i] = bit_out;
      lfsr = {bit_out, lfsr[6:1]};
    end
  endfunction

  // Errors of one slicer's 8 new bits against the 7 bits before them. A
  // decimated PRBS7 is again PRBS7, so each slicer checks alone. Eight zeros
  // also count, because a stuck-low slicer passes the recurrence.
  function automatic logic slicer_fails(input logic [6:0] history, input logic [7:0] fresh);
    logic [14:0] stream;
    logic        fail;
    stream = {fresh, history};
    fail = (fresh == 8'd0);
    for (int j = 7; j < 15; j++)
      fail = fail | (stream[j] ^ stream[j-6] ^ stream[j-7]);
    return fail;
  endfunction

  // GENERATOR AND ITS HISTORY
  logic [6:0]  gen_state;
  logic [15:0] history [8];

  assign gen_word = prbs_next16(gen_state);

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      gen_state <= 7'h7f;
      for (int k = 0; k < 8; k++)
        history[k] <= 16'd0;
    end else if (seed_load) begin
      gen_state <= (seed == 7'd0) ? 7'h7f : seed;
    end else if (tx_advance) begin
      gen_state  <= gen_word[15:9];
      history[0] <= gen_word;
      for (int k = 1; k < 8; k++)
        history[k] <= history[k-1];
    end
  end

  // SLICER STREAMS
  logic [7:0]  even_bits;
  logic [7:0]  odd_bits;
  logic [6:0]  even_history;
  logic [6:0]  odd_history;
  logic [15:0] previous_raw;
  logic [31:0] stream_pair;
  logic [15:0] rotated [16];

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = rx_raw[2*i];
      odd_bits[i]  = rx_raw[2*i+1];
    end
  end

  assign stream_pair = {rx_raw, previous_raw};

  always_comb begin
    for (int r = 0; r < 16; r++)
      rotated[r] = stream_pair[r +: 16];
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      even_history   <= 7'd0;
      odd_history    <= 7'd0;
      previous_raw   <= 16'd0;
      even_bad       <= 1'b0;
      odd_bad        <= 1'b0;
      rotation_match <= 16'd0;
      aligned_word   <= 16'd0;
      aligned_valid  <= 1'b0;
    end else begin
      aligned_valid <= word_valid;
      if (word_valid) begin
        even_bad     <= slicer_fails(even_history, even_bits);
        odd_bad      <= slicer_fails(odd_history, odd_bits);
        even_history <= even_bits[7:1];
        odd_history  <= odd_bits[7:1];
        previous_raw <= rx_raw;
        aligned_word <= rotated[rotation];
        for (int r = 0; r < 16; r++)
          rotation_match[r] <= (rotated[r] == history[search_latency]);
      end
    end
  end

  // LOCKED CHECKER
  typedef enum logic [1:0] {CHECK_OFF, CHECK_SEEK, CHECK_WAKE, CHECK_RUN} check_t;

  check_t      check_state;
  logic [6:0]  check_lfsr;
  logic [15:0] expected;
  logic [6:0]  seek_count;
  logic [7:0]  wake_count;
  logic        word_good;
  logic        seek_match;

  assign expected  = prbs_next16(check_lfsr);
  assign word_good = (aligned_word == expected);

  // Registered beside rotation_match so that a stored latency means the same here as in the search.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      seek_match <= 1'b0;
    else if (word_valid)
      seek_match <= (rotated[rotation] == history[latency]);
  end

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      check_state <= CHECK_OFF;
      check_lfsr  <= 7'd0;
      seek_count  <= 7'd0;
      wake_count  <= 8'd0;
      locked      <= 1'b0;
      lock_fail   <= 1'b0;
      check_error <= 1'b0;
      wake_fail   <= 1'b0;
      error_count <= 16'd0;
      wake_words  <= 8'd0;
    end else begin
      if (clear) begin
        lock_fail   <= 1'b0;
        check_error <= 1'b0;
        wake_fail   <= 1'b0;
        error_count <= 16'd0;
      end

      // lock_fail clears only while the checker is off. The sequencer samples
      // it on the edge after lock_req, so a clear there would pass for an outcome.
      if (check_off) begin
        check_state <= CHECK_OFF;
        locked      <= 1'b0;
        lock_fail   <= 1'b0;
      end else if (lock_req) begin
        check_state <= CHECK_SEEK;
        seek_count  <= 7'd0;
        locked      <= 1'b0;
        check_error <= 1'b0;
        wake_fail   <= 1'b0;
        error_count <= 16'd0;
      end else if (wake_start && check_state != CHECK_OFF) begin
        check_state <= CHECK_WAKE;
        wake_count  <= 8'd0;
        wake_fail   <= 1'b0;
      end else begin
        case (check_state)
          CHECK_SEEK: begin
            if (aligned_valid) begin
              if (seek_match) begin
                check_state <= CHECK_RUN;
                check_lfsr  <= aligned_word[15:9];
                locked      <= 1'b1;
              end else if (seek_count == 7'(LOCK_WORDS - 1)) begin
                check_state <= CHECK_OFF;
                lock_fail   <= 1'b1;
              end else begin
                seek_count <= seek_count + 7'd1;
              end
            end
          end

          CHECK_WAKE: begin
            if (aligned_valid && word_good) begin
              check_state <= CHECK_RUN;
              wake_words  <= wake_count + 8'd1;
            end else if (wake_count == 8'(WAKE_LIMIT - 1)) begin
              check_state <= CHECK_OFF;
              locked      <= 1'b0;
              wake_fail   <= 1'b1;
              wake_words  <= 8'hff;
            end else begin
              wake_count <= wake_count + 8'd1;
            end
            if (aligned_valid)
              check_lfsr <= expected[15:9];
          end

          CHECK_RUN: begin
            if (aligned_valid) begin
              check_lfsr <= expected[15:9];
              if (!word_good) begin
                locked      <= 1'b0;
                check_error <= 1'b1;
                if (error_count != 16'hffff)
                  error_count <= error_count + 16'd1;
              end
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
