// Bring-up, rate change, idle and wake sequencer driving the clock gate and divider resets.

module ulldq_seq (
  input  logic       wclk,
  input  logic       rst_n,

  // COMMANDS
  input  logic       cmd_bringup,
  input  logic       cmd_rate,
  input  logic       cmd_idle,
  input  logic       cmd_wake,
  input  logic       cmd_clear,
  input  logic       mode_half,
  input  logic       mode_mission,

  // DATA PATH
  input  logic       fifo_running,
  input  logic       fifo_failed,
  input  logic       word_valid,
  output logic       tx_advance,      // the TX takes a word this cycle
  output logic       jump,

  // TRAINING AND CHECKER
  output logic       train_start,
  output logic       train_cancel,
  input  logic       train_done,
  input  logic       train_fail,
  input  logic [2:0] train_step,
  output logic       lock_req,
  output logic       wake_start,
  input  logic       locked,
  input  logic       lock_fail,

  // ANALOG CONTROLS
  output logic       gate_en,
  output logic       div_rst,
  output logic       fifo_clear,      // copy of div_rst for the word-clock side
  output logic       rate_half,
  output logic       odt_en,
  output logic       drv_oe,
  output logic       ref_en,
  output logic       ck_en,

  // STATUS
  output logic       ready,
  output logic       busy,
  output logic       idle,
  output logic       restarting,      // clocks stopping or restarting, or training
  output logic       timeout,
  output logic [2:0] timeout_step,
  output logic [3:0] state
);

  localparam int DRAIN_WORDS = 4;     // RX edges still in flight after the gate shuts
  localparam int RESET_WORDS = 4;
  localparam int FILL_WORDS  = 16;
  localparam int WAKE_WORDS  = 2;     // ODT and driver settle ahead of the first edge
  localparam int LOCK_CLOCKS = 160;   // the checker's 64 words at 0.8 Gb/s and its pipeline

  localparam logic [3:0] S_OFF    = 4'd0;
  localparam logic [3:0] S_STOP   = 4'd1;
  localparam logic [3:0] S_RESET  = 4'd2;
  localparam logic [3:0] S_START  = 4'd3;
  localparam logic [3:0] S_FILL   = 4'd4;
  localparam logic [3:0] S_TRAIN  = 4'd5;
  localparam logic [3:0] S_LOCK   = 4'd6;
  localparam logic [3:0] S_READY  = 4'd7;
  localparam logic [3:0] S_FAIL   = 4'd8;
  localparam logic [3:0] S_PARK   = 4'd9;
  localparam logic [3:0] S_IDLE   = 4'd10;
  localparam logic [3:0] S_WAKE   = 4'd11;

  localparam logic [2:0] STEP_START = 3'd1;
  localparam logic [2:0] STEP_LOCK  = 3'd6;

  logic       half_phase;             // second cycle of a word at 0.8 Gb/s
  logic       word_edge;              // gate_en may change here
  logic       run_training;           // this pass through the restart trains
  logic [4:0] count;
  logic [7:0] lock_count;
  logic       command_taken;

  assign word_edge  = !rate_half || half_phase;
  assign tx_advance = gate_en && !half_phase;
  assign busy       = (state != S_OFF) && (state != S_READY) && (state != S_FAIL) && (state != S_IDLE);
  assign idle       = (state == S_IDLE);
  assign restarting = (state == S_STOP) || (state == S_RESET) || (state == S_START) ||
                      (state == S_FILL) || (state == S_TRAIN);
  assign command_taken = cmd_bringup ||
                         (cmd_rate && (state == S_READY || state == S_FAIL)) ||
                         (cmd_idle && state == S_READY) ||
                         (cmd_wake && state == S_IDLE);

  // WORD PHASE
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      half_phase <= 1'b0;
    else if (!rate_half || fifo_clear)
      half_phase <= 1'b0;
    else
      half_phase <= !half_phase;
  end

  // LOCK TIME-OUT
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      lock_count <= 8'd0;
    else if (state == S_LOCK)
      lock_count <= lock_count + 8'd1;
    else
      lock_count <= 8'd0;
  end

  // SEQUENCE
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= S_OFF;
      count        <= 5'd0;
      run_training <= 1'b0;
      gate_en      <= 1'b0;
      div_rst      <= 1'b1;
      fifo_clear   <= 1'b1;
      rate_half    <= 1'b0;
      odt_en       <= 1'b0;
      drv_oe       <= 1'b0;
      ref_en       <= 1'b0;
      ck_en        <= 1'b0;
      jump         <= 1'b0;
      train_start  <= 1'b0;
      train_cancel <= 1'b0;
      lock_req     <= 1'b0;
      wake_start   <= 1'b0;
      ready        <= 1'b0;
      timeout      <= 1'b0;
      timeout_step <= 3'd0;
    end else begin
      train_start  <= 1'b0;
      train_cancel <= 1'b0;
      lock_req     <= 1'b0;
      wake_start   <= 1'b0;

      if (cmd_clear || command_taken) begin
        timeout      <= 1'b0;
        timeout_step <= 3'd0;
      end

      // A bring-up command restarts from any state.
      if (cmd_bringup) begin
        train_cancel <= busy;
        run_training <= 1'b1;
        ready        <= 1'b0;
        count        <= 5'd0;
        state        <= S_STOP;
      end else case (state)
        S_OFF, S_READY, S_FAIL, S_IDLE: begin
          if (cmd_rate && (state == S_READY || state == S_FAIL)) begin
            run_training <= 1'b0;
            ready        <= 1'b0;
            count        <= 5'd0;
            state        <= S_STOP;
          end else if (cmd_idle && state == S_READY) begin
            count <= 5'd0;
            state <= S_PARK;
          end else if (cmd_wake && state == S_IDLE) begin
            odt_en     <= 1'b1;
            drv_oe     <= 1'b1;
            wake_start <= 1'b1;
            count      <= 5'd0;
            state      <= S_WAKE;
          end
        end

        // CLOCK STOP AND RESTART
        S_STOP: begin
          if (gate_en) begin
            if (word_edge)
              gate_en <= 1'b0;
          end else if (count == 5'(DRAIN_WORDS - 1)) begin
            div_rst    <= 1'b1;
            fifo_clear <= 1'b1;
            jump       <= 1'b1;
            rate_half <= mode_half;
            odt_en    <= 1'b1;
            drv_oe    <= 1'b1;
            ref_en    <= 1'b1;
            ck_en     <= 1'b1;
            count     <= 5'd0;
            state     <= S_RESET;
          end else begin
            count <= count + 5'd1;
          end
        end

        S_RESET: begin
          if (count == 5'(RESET_WORDS - 1)) begin
            div_rst    <= 1'b0;
            fifo_clear <= 1'b0;
            jump       <= 1'b0;
            count   <= 5'd0;
            state   <= S_START;
          end else begin
            count <= count + 5'd1;
          end
        end

        S_START: begin
          if (!gate_en) begin
            if (word_edge)
              gate_en <= 1'b1;
          end else if (fifo_failed) begin
            timeout      <= 1'b1;
            timeout_step <= STEP_START;
            state        <= S_FAIL;
          end else if (fifo_running) begin
            count <= 5'd0;
            state <= S_FILL;
          end
        end

        S_FILL: begin
          if (word_valid) begin
            if (count == 5'(FILL_WORDS - 1)) begin
              if (run_training) begin
                train_start <= 1'b1;
                state       <= S_TRAIN;
              end else if (!mode_mission) begin
                lock_req <= 1'b1;
                state    <= S_LOCK;
              end else begin
                ready <= 1'b1;
                state <= S_READY;
              end
            end else begin
              count <= count + 5'd1;
            end
          end
        end

        // TRAINING
        S_TRAIN: begin
          if (train_done) begin
            if (!mode_mission) begin
              lock_req <= 1'b1;
              state    <= S_LOCK;
            end else begin
              ready <= 1'b1;
              state <= S_READY;
            end
          end else if (train_fail) begin
            timeout      <= 1'b1;
            timeout_step <= train_step;
            state        <= S_FAIL;
          end
        end

        // The checker reports its own failure after 64 words. Mission mode
        // written meanwhile turns it off without one, hence the time-out.
        S_LOCK: begin
          if (locked || lock_fail) begin
            ready <= 1'b1;
            state <= S_READY;
          end else if (lock_count == 8'(LOCK_CLOCKS - 1)) begin
            timeout      <= 1'b1;
            timeout_step <= STEP_LOCK;
            state        <= S_FAIL;
          end
        end

        // IDLE ENTRY AND EXIT
        S_PARK: begin
          if (gate_en) begin
            if (word_edge)
              gate_en <= 1'b0;
          end else if (count == 5'(DRAIN_WORDS - 1)) begin
            odt_en <= 1'b0;
            drv_oe <= 1'b0;
            count  <= 5'd0;
            state  <= S_IDLE;
          end else begin
            count <= count + 5'd1;
          end
        end

        S_WAKE: begin
          if (count >= 5'(WAKE_WORDS - 1) && word_edge) begin
            gate_en <= 1'b1;
            state   <= S_READY;
          end else if (count < 5'(WAKE_WORDS - 1)) begin
            count <= count + 5'd1;
          end
        end

        default: state <= S_OFF;
      endcase
    end
  end

endmodule
