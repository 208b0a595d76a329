// Register block with one code set per rate and the ramped code outputs.

module ulldq_regs (
  input  logic        wclk,
  input  logic        rst_n,

  // REGISTER PORT
  input  logic        reg_write,
  input  logic [4:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,

  // COMMANDS AND MODE
  output logic        cmd_bringup,
  output logic        cmd_rate,
  output logic        cmd_idle,
  output logic        cmd_wake,
  output logic        cmd_clear,
  output logic        mode_half,
  output logic        mode_mission,
  output logic [7:0]  settle,
  output logic [6:0]  prbs_seed,

  // STATUS
  input  logic [15:0] status,
  input  logic [15:0] error_count,
  input  logic [7:0]  wake_words,

  // CODE OUTPUTS
  input  logic        rate_half,      // rate now applied
  input  logic        jump,           // clock stopped, codes may change at once
  output logic [1:0]  de,
  output logic [5:0]  ref_even,
  output logic [5:0]  ref_odd,
  output logic [6:0]  delay,
  output logic        range,
  output logic [5:0]  duty,
  output logic [3:0]  rotation,
  output logic [2:0]  latency,
  output logic [7:0]  ui_codes,
  output logic        codes_steady,   // delay and duty have reached their targets

  // TRAINING PORT
  input  logic        train_active,
  input  logic [5:0]  train_ref_even,
  input  logic [5:0]  train_ref_odd,
  input  logic [6:0]  train_delay,
  input  logic [5:0]  train_duty,
  input  logic        train_store,
  input  logic [3:0]  train_rotation,
  input  logic [2:0]  train_latency,
  input  logic [7:0]  train_ui
);

  // ADDRESS MAP
  localparam logic [4:0] ADDR_CMD    = 5'h00;
  localparam logic [4:0] ADDR_MODE   = 5'h01;
  localparam logic [4:0] ADDR_STATUS = 5'h02;
  localparam logic [4:0] ADDR_SETTLE = 5'h03;
  localparam logic [4:0] ADDR_ERRORS = 5'h04;
  localparam logic [4:0] ADDR_WAKE   = 5'h05;
  localparam logic [4:0] ADDR_SEED   = 5'h06;
  localparam logic [2:0] BANK_DE     = 3'd0;
  localparam logic [2:0] BANK_REF    = 3'd1;
  localparam logic [2:0] BANK_DELAY  = 3'd2;
  localparam logic [2:0] BANK_DUTY   = 3'd3;
  localparam logic [2:0] BANK_ROT    = 3'd4;
  localparam logic [2:0] BANK_UI     = 3'd5;

  // PER-RATE CODES (index 0: 1.6 Gb/s, 1: 0.8 Gb/s)
  logic [1:0] bank_de       [2];
  logic [5:0] bank_ref_even [2];
  logic [5:0] bank_ref_odd  [2];
  logic [6:0] bank_delay    [2];
  logic       bank_range    [2];
  logic [5:0] bank_duty     [2];
  logic [3:0] bank_rotation [2];
  logic [2:0] bank_latency  [2];
  logic [7:0] bank_ui       [2];

  // No register is 16 bits wide, so the top two bits of a write are dropped.
  /* verilator lint_off UNUSEDSIGNAL */
  logic [1:0] wdata_spare;
  /* verilator lint_on UNUSEDSIGNAL */
  assign wdata_spare = reg_wdata[15:14];

  logic       bank_hit;
  logic       bank_sel;
  logic [2:0] bank_field;

  assign bank_hit   = (reg_addr[4:3] == 2'b01) || (reg_addr[4:3] == 2'b10);
  assign bank_sel   = reg_addr[4];
  assign bank_field = reg_addr[2:0];

  // WRITES
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      cmd_bringup  <= 1'b0;
      cmd_rate     <= 1'b0;
      cmd_idle     <= 1'b0;
      cmd_wake     <= 1'b0;
      cmd_clear    <= 1'b0;
      mode_half    <= 1'b0;
      mode_mission <= 1'b0;
      settle       <= 8'd12;
      prbs_seed    <= 7'h7f;
      for (int r = 0; r < 2; r++) begin
        bank_de[r]       <= 2'd1;
        bank_ref_even[r] <= 6'd30;
        bank_ref_odd[r]  <= 6'd30;
        bank_delay[r]    <= 7'd64;
        bank_range[r]    <= (r == 1);
        bank_duty[r]     <= 6'd0;
        bank_rotation[r] <= 4'd0;
        bank_latency[r]  <= 3'd0;
        bank_ui[r]       <= 8'd50;
      end
    end else begin
      cmd_bringup <= 1'b0;
      cmd_rate    <= 1'b0;
      cmd_idle    <= 1'b0;
      cmd_wake    <= 1'b0;
      cmd_clear   <= 1'b0;

      if (reg_write) begin
        if (reg_addr == ADDR_CMD) begin
          cmd_bringup <= reg_wdata[0];
          cmd_rate    <= reg_wdata[1];
          cmd_idle    <= reg_wdata[2];
          cmd_wake    <= reg_wdata[3];
          cmd_clear   <= reg_wdata[4];
        end
        if (reg_addr == ADDR_MODE) begin
          mode_half    <= reg_wdata[0];
          mode_mission <= reg_wdata[1];
        end
        if (reg_addr == ADDR_SETTLE)
          settle <= reg_wdata[7:0];
        if (reg_addr == ADDR_SEED)
          prbs_seed <= reg_wdata[6:0];
        if (bank_hit) begin
          case (bank_field)
            BANK_DE:    bank_de[bank_sel] <= reg_wdata[1:0];
            BANK_REF: begin
              bank_ref_even[bank_sel] <= reg_wdata[5:0];
              bank_ref_odd[bank_sel]  <= reg_wdata[13:8];
            end
            BANK_DELAY: begin
              bank_delay[bank_sel] <= reg_wdata[6:0];
              bank_range[bank_sel] <= reg_wdata[8];
            end
            BANK_DUTY:  bank_duty[bank_sel] <= reg_wdata[5:0];
            BANK_ROT: begin
              bank_rotation[bank_sel] <= reg_wdata[3:0];
              bank_latency[bank_sel]  <= reg_wdata[6:4];
            end
            BANK_UI:    bank_ui[bank_sel] <= reg_wdata[7:0];
            default: ;
          endcase
        end
      end

      // Training results land last, so they win over a register write in the same cycle.
      if (train_store) begin
        bank_ref_even[rate_half] <= train_ref_even;
        bank_ref_odd[rate_half]  <= train_ref_odd;
        bank_delay[rate_half]    <= train_delay;
        bank_duty[rate_half]     <= train_duty;
        bank_rotation[rate_half] <= train_rotation;
        bank_latency[rate_half]  <= train_latency;
        bank_ui[rate_half]       <= train_ui;
      end
    end
  end

  // READS
  always_comb begin
    reg_rdata = 16'd0;
    case (reg_addr)
      ADDR_MODE:   reg_rdata = {14'd0, mode_mission, mode_half};
      ADDR_STATUS: reg_rdata = status;
      ADDR_SETTLE: reg_rdata = {8'd0, settle};
      ADDR_ERRORS: reg_rdata = error_count;
      ADDR_WAKE:   reg_rdata = {8'd0, wake_words};
      ADDR_SEED:   reg_rdata = {9'd0, prbs_seed};
      default: begin
        if (bank_hit) begin
          case (bank_field)
            BANK_DE:    reg_rdata = {14'd0, bank_de[bank_sel]};
            BANK_REF:   reg_rdata = {2'd0, bank_ref_odd[bank_sel], 2'd0, bank_ref_even[bank_sel]};
            BANK_DELAY: reg_rdata = {7'd0, bank_range[bank_sel], 1'b0, bank_delay[bank_sel]};
            BANK_DUTY:  reg_rdata = {10'd0, bank_duty[bank_sel]};
            BANK_ROT:   reg_rdata = {9'd0, bank_latency[bank_sel], bank_rotation[bank_sel]};
            BANK_UI:    reg_rdata = {8'd0, bank_ui[bank_sel]};
            default:    reg_rdata = 16'd0;
          endcase
        end
      end
    endcase
  end

  // APPLIED CODES
  logic [6:0] delay_target;
  logic [5:0] duty_target;

  logic       use_train;

  // The store cycle still takes the training codes, because the bank holds them only from the next.
  assign use_train    = train_active || train_store;
  assign delay_target = use_train ? train_delay    : bank_delay[rate_half];
  assign duty_target  = use_train ? train_duty     : bank_duty[rate_half];
  assign ref_even     = use_train ? train_ref_even : bank_ref_even[rate_half];
  assign ref_odd      = use_train ? train_ref_odd  : bank_ref_odd[rate_half];
  assign de           = bank_de[rate_half];
  assign range        = bank_range[rate_half];
  assign rotation     = bank_rotation[rate_half];
  assign latency      = bank_latency[rate_half];
  assign ui_codes     = bank_ui[rate_half];
  assign codes_steady = (delay == delay_target) && (duty == duty_target);

  // DELAY AND DUTY RAMP
  // Both codes move one step per word clock while the clock runs, so no
  // pulse inside the line or the duty adjuster is squeezed. They jump only
  // while the gate is shut.
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      delay <= 7'd64;
      duty  <= 6'd0;
    end else if (jump) begin
      delay <= delay_target;
      duty  <= duty_target;
    end else begin
      if (delay < delay_target)
        delay <= delay + 7'd1;
      else if (delay > delay_target)
        delay <= delay - 7'd1;

      if ($signed(duty) < $signed(duty_target))
        duty <= duty + 6'd1;
      else if ($signed(duty) > $signed(duty_target))
        duty <= duty - 6'd1;
    end
  end

endmodule
