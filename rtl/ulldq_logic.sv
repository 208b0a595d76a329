// Top of the ulldq slice logic on the always-on word clock.

module ulldq_logic (
  input  logic        wclk,          // always-on word clock, 100 MHz
  input  logic        rst_n,         // asynchronous assert, released on wclk
  input  logic        bclk_tx,       // TX byte clock of the gated chain, 200 MHz at 1.6 Gb/s and 100 MHz at 0.8 Gb/s, stopped while the gate is shut
  input  logic        bclk_rx,       // RX byte clock from the deserialiser, same rates, stops when the forwarded clock stops
  input  logic        reg_write,     // register port, on wclk
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,     // read of reg_addr, registered or combinational as documented
  input  logic [15:0] tx_word,       // mission data, taken on wclk
  output logic [15:0] rx_word,       // mission data, on wclk
  output logic        rx_valid,
  output logic        gate_en,       // TX clock gate enable (the gate itself opens on a word boundary)
  output logic        div_rst,       // slice's rst_rx (its rst_tx stays on the power-on reset), byte register and FIFO pointers; only while the gate is shut
  output logic        rate_half,     // 0: 1.6 Gb/s, 1: 0.8 Gb/s
  output logic        odt_en,
  output logic        drv_oe,        // data driver enable; low parks the data pin high
  output logic        ref_en,        // reference ladder enable
  output logic        ck_en,         // clk_rx enable
  output logic [1:0]  de,            // de-emphasis code 0..3 (0, -2, -4, -6 dB)
  output logic [5:0]  ref_even,      // reference code of the even slicer
  output logic [5:0]  ref_odd,
  output logic [6:0]  delay,         // delay-line code, moves at most one step per word clock while the clock runs
  output logic        range,         // delay-line range bit
  output logic [5:0]  duty,          // duty correction, two's complement
  output logic [7:0]  tx_byte,       // to the serialiser, launched on the rising edge of bclk_tx, bit 0 first on the wire
  input  logic [7:0]  rx_byte,       // from the deserialiser, taken on the rising edge of bclk_rx, bit 0 received first; even bits come from the even slicer and odd bits from the odd slicer
  output logic        ready,         // trained and in mission mode
  output logic        locked,        // checker locked to its own LFSR at the trained rotation and latency
  output logic        timeout,       // a training step ran out of time
  output logic [2:0]  timeout_step,  // which step
  output logic [3:0]  state          // sequencer state, for traces
);

  // CONTROL WIRES
  logic        cmd_bringup;
  logic        cmd_rate;
  logic        cmd_idle;
  logic        cmd_wake;
  logic        cmd_clear;
  logic        mode_half;
  logic        mode_mission;
  logic [7:0]  settle;
  logic [6:0]  prbs_seed;
  logic [15:0] status;
  logic [15:0] error_count;
  logic [7:0]  wake_words;
  logic        jump;
  logic        codes_steady;
  logic [3:0]  rotation;
  logic [2:0]  latency;
  logic [7:0]  ui_codes;

  logic        tx_advance;
  logic [15:0] gen_word;
  logic        word_valid;
  logic [15:0] rx_raw;
  logic        aligned_valid;
  logic [15:0] aligned_word;
  logic        even_bad;
  logic        odd_bad;
  logic [2:0]  search_latency;
  logic [15:0] rotation_match;

  logic        train_start;
  logic        train_cancel;
  logic        train_active;
  logic [5:0]  train_ref_even;
  logic [5:0]  train_ref_odd;
  logic [6:0]  train_delay;
  logic [5:0]  train_duty;
  logic        train_store;
  logic [3:0]  train_rotation;
  logic [2:0]  train_latency;
  logic [7:0]  train_ui;
  logic        train_done;
  logic        train_fail;
  logic [2:0]  train_step;

  logic        lock_req;
  logic        wake_start;
  logic        lock_fail;
  logic        check_error;
  logic        wake_fail;
  logic        seq_busy;
  logic        seq_idle;
  logic        restarting;
  logic        fifo_running;
  logic        fifo_failed;
  logic        fifo_clear;

  // REGISTERS
  assign status = {state, rate_half, timeout_step, lock_fail, wake_fail, check_error,
                   seq_idle, seq_busy, timeout, locked, ready};

  ulldq_regs regs (
    .wclk, .rst_n, .reg_write, .reg_addr, .reg_wdata, .reg_rdata,
    .cmd_bringup, .cmd_rate, .cmd_idle, .cmd_wake, .cmd_clear,
    .mode_half, .mode_mission, .settle, .prbs_seed,
    .status, .error_count, .wake_words,
    .rate_half, .jump, .de, .ref_even, .ref_odd, .delay, .range, .duty,
    .rotation, .latency, .ui_codes, .codes_steady,
    .train_active, .train_ref_even, .train_ref_odd, .train_delay, .train_duty,
    .train_store, .train_rotation, .train_latency, .train_ui
  );

  // SEQUENCER
  ulldq_seq seq (
    .wclk, .rst_n,
    .cmd_bringup, .cmd_rate, .cmd_idle, .cmd_wake, .cmd_clear, .mode_half, .mode_mission,
    .fifo_running, .fifo_failed, .word_valid, .tx_advance, .jump,
    .train_start, .train_cancel, .train_done, .train_fail, .train_step,
    .lock_req, .wake_start, .locked, .lock_fail,
    .gate_en, .div_rst, .fifo_clear, .rate_half, .odt_en, .drv_oe, .ref_en, .ck_en,
    .ready, .busy(seq_busy), .idle(seq_idle), .restarting, .timeout, .timeout_step, .state
  );

  // TRAINING
  ulldq_train train (
    .wclk, .rst_n, .start(train_start), .cancel(train_cancel),
    .de, .rate_half, .settle, .ui_codes,
    .bank_ref_even(ref_even), .bank_ref_odd(ref_odd), .bank_delay(delay), .bank_duty(duty),
    .bank_rotation(rotation), .bank_latency(latency), .codes_steady,
    .result_valid(aligned_valid), .even_bad, .odd_bad, .rotation_match, .search_latency,
    .active(train_active), .ref_even(train_ref_even), .ref_odd(train_ref_odd),
    .delay(train_delay), .duty(train_duty), .store(train_store),
    .rotation(train_rotation), .latency(train_latency), .ui_out(train_ui),
    .done(train_done), .fail(train_fail), .step(train_step)
  );

  // PRBS
  ulldq_prbs prbs (
    .wclk, .rst_n, .tx_advance, .gen_word,
    // Each slice trains on its own phase of the sequence, so neighbours do not line up with it
    .seed_load(cmd_bringup), .seed(prbs_seed),
    .word_valid, .rx_raw, .rotation, .aligned_valid, .aligned_word,
    .even_bad, .odd_bad, .search_latency, .rotation_match,
    .check_off(mode_mission || restarting), .lock_req, .latency, .wake_start, .clear(cmd_clear),
    .locked, .lock_fail, .check_error, .wake_fail, .error_count, .wake_words
  );

  // TX WORD
  logic [15:0] tx_hold;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      tx_hold <= 16'd0;
    else if (tx_advance)
      tx_hold <= (mode_mission && ready) ? tx_word : gen_word;
  end

  // TX BYTES
  // The first bclk_tx edge after the dividers restart takes the low byte.
  // Only that edge reads tx_hold across domains, and it comes 0 to 8 ns
  // after the wclk edge that loaded the word.
  logic       tx_second;
  logic [7:0] tx_upper;

  always_ff @(posedge bclk_tx or posedge div_rst) begin
    if (div_rst) begin
      tx_second <= 1'b0;
      tx_upper  <= 8'd0;
      tx_byte   <= 8'd0;
    end else begin
      tx_second <= !tx_second;
      if (!tx_second) begin
        tx_byte  <= tx_hold[7:0];
        tx_upper <= tx_hold[15:8];
      end else begin
        tx_byte <= tx_upper;
      end
    end
  end

  // RX FIFO WRITE
  logic        rx_second;
  logic [7:0]  rx_first;
  logic [15:0] fifo [4];
  logic [2:0]  write_count;
  logic [2:0]  write_gray;

  always_ff @(posedge bclk_rx or posedge div_rst) begin
    if (div_rst) begin
      rx_second   <= 1'b0;
      rx_first    <= 8'd0;
      write_count <= 3'd0;
      write_gray  <= 3'd0;
      for (int k = 0; k < 4; k++)
        fifo[k] <= 16'd0;
    end else begin
      rx_second <= !rx_second;
      if (!rx_second) begin
        rx_first <= rx_byte;
      end else begin
        fifo[write_count[1:0]] <= {rx_byte, rx_first};
        write_count <= write_count + 3'd1;
        write_gray  <= (write_count + 3'd1) ^ ((write_count + 3'd1) >> 1);
      end
    end
  end

  // RX FIFO START
  // Reading starts once the first word is seen on the word clock, and from
  // then on every read repeats a TX word a fixed number of cycles later. The
  // fill level therefore stays put through idle, where both ends stop.
  logic [2:0]  gray_meta;
  logic [2:0]  gray_sync;
  logic        first_sent;
  logic [4:0]  age;
  logic [4:0]  read_tap;
  logic [31:0] advance_history;
  logic [1:0]  read_pointer;
  logic        start_now;
  logic        read_enable;

  assign start_now   = first_sent && !fifo_running && !fifo_failed && (gray_sync != 3'd0);
  assign read_enable = fifo_running ? advance_history[read_tap] : start_now;

  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta       <= 3'd0;
      gray_sync       <= 3'd0;
      first_sent      <= 1'b0;
      age             <= 5'd0;
      read_tap        <= 5'd0;
      advance_history <= 32'd0;
      fifo_running    <= 1'b0;
      fifo_failed     <= 1'b0;
      read_pointer    <= 2'd0;
      word_valid      <= 1'b0;
      rx_raw          <= 16'd0;
    end else if (fifo_clear) begin
      gray_meta       <= 3'd0;
      gray_sync       <= 3'd0;
      first_sent      <= 1'b0;
      age             <= 5'd0;
      read_tap        <= 5'd0;
      advance_history <= 32'd0;
      fifo_running    <= 1'b0;
      fifo_failed     <= 1'b0;
      read_pointer    <= 2'd0;
      word_valid      <= 1'b0;
    end else begin
      gray_meta       <= write_gray;
      gray_sync       <= gray_meta;
      advance_history <= {advance_history[30:0], tx_advance};

      if (tx_advance && !first_sent) begin
        first_sent <= 1'b1;
        age        <= 5'd1;
      end else if (first_sent && !fifo_running && !fifo_failed) begin
        if (start_now) begin
          fifo_running <= 1'b1;
          read_tap     <= age - 5'd1;
        end else if (age == 5'd31) begin
          fifo_failed <= 1'b1;
        end else begin
          age <= age + 5'd1;
        end
      end

      word_valid <= read_enable;
      if (read_enable) begin
        rx_raw       <= fifo[read_pointer];
        read_pointer <= read_pointer + 2'd1;
      end
    end
  end

  // RX WORD
  assign rx_word  = aligned_word;
  assign rx_valid = aligned_valid && ready;

endmodule
