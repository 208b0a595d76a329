`timescale 1ps/1ps

module train_tb;

  // DUT
  logic        wclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bclk_tx = 1'b0;
  logic        bclk_rx = 1'b0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = 5'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] reg_rdata;
  logic [15:0] tx_word = 16'd0;
  logic [15:0] rx_word;
  logic        rx_valid, gate_en, div_rst, rate_half, odt_en, drv_oe, ref_en, ck_en;
  logic [1:0]  de;
  logic [5:0]  ref_even, ref_odd, duty;
  logic [6:0]  delay;
  logic        range;
  logic [7:0]  tx_byte;
  logic [7:0]  rx_byte = 8'd0;
  logic        ready, locked, timeout;
  logic [2:0]  timeout_step;
  logic [3:0]  state;

  ulldq_logic dut (.*);

  // SLICE
  // Each slicer samples the TX bit that its phase points at. Within the eye
  // it returns that bit, outside it a random one. The eye narrows as the
  // slicer's reference leaves its own best code. At 0.8 Gb/s both slicer
  // clocks come from the RX div2, which sees only rising edges, so the duty
  // code moves neither slicer and the odd one keeps a fixed split.
  real step_ui    = 0.02;             // sampling phase per delay code
  real duty_ui    = 0.015;            // odd slicer phase per duty code
  real phase_even = -1.1;             // even slicer phase at delay code 0
  real sep_error  = 0.2;              // odd slicer phase error from the clock duty
  real half_split = 0.06;             // odd slicer phase error at 0.8 Gb/s
  real tx_duty    = 0.0;              // alternate TX bits wider and narrower by this
  real eye_width  = 0.6;
  real ref_half   = 10.0;             // codes from the best reference to eye closure
  int  best_even  = 31;
  int  best_odd   = 33;
  int  rx_offset  = 13;               // RX stream lag in bits (8 plus the rotation)
  bit  slip_at_wake    = 1'b0;
  bit  late_at_restart = 1'b0;
  int  seed = 7;

  localparam int BITS = 4096;
  bit tx_bits [BITS];
  int tx_count;
  int rx_count;

  function automatic real slicer_phase(input int slicer);
    real phase;
    phase = phase_even + step_ui * real'(delay);
    if (slicer == 1 && rate_half)
      phase = phase + half_split;
    else if (slicer == 1)
      phase = phase + sep_error + duty_ui * real'($signed(duty));
    return phase;
  endfunction

  function automatic bit sample(input int slicer, input int position);
    real phase, residual, half, vertical, centre;
    int  shift, index, ref_code, best;
    phase    = slicer_phase(slicer);
    shift    = $rtoi(phase + 100.5) - 100;
    residual = phase - real'(shift);
    index    = position + shift;
    ref_code = (slicer == 0) ? int'(ref_even) : int'(ref_odd);
    best     = (slicer == 0) ? best_even : best_odd;
    vertical = 1.0 - ((real'(ref_code - best) / ref_half) ** 2);
    half     = eye_width / 2.0 * vertical;
    centre   = 0.0;
    if (tx_duty != 0.0) begin
      half   = half + ((index % 2 == 0) ? tx_duty / 2.0 : -tx_duty / 2.0);
      centre = (index % 2 == 0) ? tx_duty / 2.0 : -tx_duty / 2.0;
    end
    if (index < 0)
      return 1'b0;
    if (half <= 0.0 || residual - centre > half || centre - residual > half)
      return 1'($urandom(seed) & 1);
    return tx_bits[index % BITS];
  endfunction

  // CLOCKS
  // bclk_tx rises 2 ns after wclk in every word period that the gate passes.
  bit gate_open;

  always #5000 wclk = !wclk;

  always @(posedge wclk) begin
    gate_open = gate_en;
    if (gate_open) begin
      fork
        begin
          if (rate_half) begin
            #2000 bclk_tx = 1'b1;
            #5000 bclk_tx = 1'b0;
          end else begin
            #2000 bclk_tx = 1'b1;
            #2500 bclk_tx = 1'b0;
            #2500 bclk_tx = 1'b1;
            #2500 bclk_tx = 1'b0;
          end
        end
      join_none
    end
  end

  // SERIALISER, ROUTE AND DESERIALISER
  always @(posedge div_rst) begin
    tx_count = 0;
    rx_count = 0;
    if (late_at_restart)
      rx_offset = rx_offset + 2;
  end

  always @(posedge bclk_tx) begin
    logic [7:0] byte_out;
    byte_out = tx_byte;
    for (int b = 0; b < 8; b++)
      tx_bits[(tx_count + b) % BITS] = byte_out[b];
    tx_count = tx_count + 8;
    fork
      begin
        logic [7:0] byte_in;
        #3000;
        for (int b = 0; b < 8; b++)
          byte_in[b] = sample(b % 2, rx_count + b - rx_offset);
        rx_count = rx_count + 8;
        rx_byte  = byte_in;
        #200 bclk_rx = 1'b1;
        #1500 bclk_rx = 1'b0;
      end
    join_none
  end

  // REGISTER ACCESS
  task automatic write_reg(input logic [4:0] addr, input logic [15:0] data);
    @(negedge wclk);
    reg_write = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge wclk);
    reg_write = 1'b0;
  endtask

  task automatic read_reg(input logic [4:0] addr, output logic [15:0] data);
    @(negedge wclk);
    reg_addr = addr;
    #1 data = reg_rdata;
  endtask

  task automatic wait_words(input int words);
    repeat (words) @(posedge wclk);
  endtask

  int settle_words;

  task automatic wait_settled(input int limit);
    settle_words = 0;
    while ((state != 4'd7 && state != 4'd8) && settle_words < limit) begin
      @(posedge wclk);
      settle_words++;
    end
  endtask

  // CHECKS
  int failures = 0;
  int cases = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  function automatic real residual_of(input int slicer);
    real phase, centre;
    phase  = slicer_phase(slicer);
    centre = real'($rtoi(phase + 100.5) - 100);
    return phase - centre;
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  task automatic report_codes(input string name);
    $display("%s: state %0d ready %0d locked %0d timeout %0d step %0d de %0d refs %0d %0d delay %0d duty %0d phase error even %0.3f odd %0.3f",
             name, state, ready, locked, timeout, timeout_step, de, ref_even, ref_odd, delay,
             $signed(duty), residual_of(0), residual_of(1));
  endtask

  task automatic bring_up(input string name, input int limit);
    write_reg(5'h00, 16'h0011);
    wait_words(4);
    wait_settled(limit);
    report_codes(name);
    $display("%s: %0d word clocks", name, settle_words + 4);
  endtask

  task automatic check_centred(input string what);
    check(ready && locked && !timeout && magnitude(residual_of(0)) <= 0.05 &&
          magnitude(residual_of(1)) <= 0.05, what);
  endtask

  // CASES
  logic [15:0] value;
  logic [1:0]  de_before;
  logic [5:0]  ref_even_before, ref_odd_before, duty_before;
  logic [6:0]  delay_before;
  real         worst;
  real         sweep_errors [2] = '{0.20, 0.30};
  real         grid_eyes [2]    = '{0.75, 0.8};
  real         grid_gains [5]   = '{0.57, 0.7, 0.8, 1.0, 1.2};
  real         grid_seps [3]    = '{2.5, 4.0, 6.0};

  initial begin
    repeat (4) @(posedge wclk);
    @(negedge wclk) rst_n = 1'b1;

    // bring-up at 1.6 Gb/s, -2 dB, with 0.2 UI of duty error
    cases++;
    bring_up("bring-up 1.6 Gb/s", 200000);
    check(ready && locked && !timeout, "bring-up ends ready and locked");
    check(magnitude(residual_of(0)) <= 0.05 && magnitude(residual_of(1)) <= 0.05,
          "both slicers within 0.05 UI");
    check((int'(ref_even) - best_even) ** 2 <= 1 && (int'(ref_odd) - best_odd) ** 2 <= 1,
          "references within one code of the best");

    // idle and wake with every code kept
    cases++;
    de_before = de; ref_even_before = ref_even; ref_odd_before = ref_odd;
    delay_before = delay; duty_before = duty;
    write_reg(5'h00, 16'h0004);
    wait_words(40);
    check(!gate_en && !odt_en && !drv_oe, "idle shuts the gate, the ODT and the driver");
    write_reg(5'h00, 16'h0008);
    wait_words(100);
    read_reg(5'h05, value);
    $display("wake words %0d", value);
    check(locked && value <= 64, "wake within 64 word clocks, checker locked");
    check(de == de_before && ref_even == ref_even_before && ref_odd == ref_odd_before &&
          delay == delay_before && duty == duty_before, "codes unchanged over idle");

    // a slip in idle must be flagged
    cases++;
    write_reg(5'h00, 16'h0004);
    wait_words(40);
    rx_offset = rx_offset + 2;
    write_reg(5'h00, 16'h0008);
    wait_words(100);
    read_reg(5'h02, value);
    check(!locked && value[6], "RX slip in idle flagged by the checker");
    rx_offset = rx_offset - 2;

    // -6 dB
    cases++;
    write_reg(5'h08, 16'h0003);
    best_even = 38;
    best_odd  = 36;
    bring_up("bring-up -6 dB", 200000);
    check(ready && locked && !timeout, "-6 dB bring-up without a time-out");

    // route too lossy for the reference search
    cases++;
    write_reg(5'h08, 16'h0001);
    best_even = 31;
    best_odd  = 31;
    ref_half  = 2.0;
    bring_up("lossy route", 200000);
    check(timeout && timeout_step == 3'd3 && !ready, "lossy route times out in the reference step");
    ref_half  = 10.0;
    best_odd  = 33;

    // 0.8 Gb/s, then 1.6 and back with a trained duty code
    cases++;
    write_reg(5'h01, 16'h0001);
    bring_up("bring-up 0.8 Gb/s", 400000);
    check(ready && locked && !timeout && rate_half, "0.8 Gb/s bring-up");
    write_reg(5'h01, 16'h0000);
    bring_up("bring-up 1.6 Gb/s again", 200000);
    check(ready && locked && !timeout && !rate_half, "1.6 Gb/s bring-up");
    write_reg(5'h01, 16'h0001);
    write_reg(5'h00, 16'h0002);
    wait_words(4);
    wait_settled(2000);
    report_codes("rate change to 0.8 Gb/s");
    check(ready && locked && rate_half, "rate change to 0.8 Gb/s locks at the stored rotation");
    write_reg(5'h00, 16'h0004);
    wait_words(41);
    write_reg(5'h00, 16'h0008);
    wait_words(100);
    read_reg(5'h05, value);
    $display("wake words at 0.8 Gb/s %0d", value);
    check(locked && value <= 64, "idle and wake at 0.8 Gb/s, checker locked");
    write_reg(5'h01, 16'h0000);
    write_reg(5'h00, 16'h0002);
    wait_words(4);
    wait_settled(2000);
    report_codes("rate change to 1.6 Gb/s");
    check(ready && locked && !rate_half, "rate change to 1.6 Gb/s locks at the stored rotation");

    // clock-to-data phase over a whole UI, and each rotation parity
    cases++;
    worst = 0.0;
    for (int n = 0; n < 5; n++) begin
      phase_even = -1.1 + 0.2 * real'(n);
      rx_offset  = 8 + 3 * n;
      bring_up("phase sweep", 200000);
      check(ready && locked && !timeout, "bring-up at a swept phase");
      if (magnitude(residual_of(0)) > worst) worst = magnitude(residual_of(0));
      if (magnitude(residual_of(1)) > worst) worst = magnitude(residual_of(1));
    end
    $display("worst centring error over the phase sweep %0.3f UI", worst);
    check(worst <= 0.05, "centring within 0.05 UI over the phase sweep");
    phase_even = -1.1;
    rx_offset  = 13;

    // 0.30 UI of duty error
    cases++;
    sep_error = 0.30;
    bring_up("duty error 0.30 UI", 200000);
    check(ready && locked && !timeout && magnitude(residual_of(0)) <= 0.05 &&
          magnitude(residual_of(1)) <= 0.05, "0.30 UI duty error trained out");
    sep_error = 0.2;

    // TX duty error of 26 ps with a 3 UI line
    cases++;
    tx_duty   = 26.0 / 625.0;
    step_ui   = 3.0 / 127.0;
    sep_error = 0.1;
    bring_up("TX duty error, 3 UI line", 200000);
    check(ready && locked && !timeout && magnitude(residual_of(0)) <= 0.05 &&
          magnitude(residual_of(1)) <= 0.05, "26 ps TX duty error, both slicers within 0.05 UI");
    tx_duty   = 0.0;
    step_ui   = 0.02;
    sep_error = 0.2;

    // wide eyes and short steps, then narrow eyes and long steps, with 0.30 UI of duty error
    cases++;
    sep_error = 0.30;
    eye_width = 0.75;
    step_ui   = 2.12 / 127.0;
    bring_up("wide eyes, short steps", 300000);
    read_reg(5'h0d, value);
    $display("UI measured %0d codes, true %0.1f", value, 1.0 / step_ui);
    check(ready && locked && !timeout && magnitude(residual_of(0)) <= 0.05 &&
          magnitude(residual_of(1)) <= 0.05, "wide eyes and short steps trained");
    eye_width = 0.56;
    step_ui   = 2.99 / 127.0;
    bring_up("narrow eyes, long steps", 300000);
    read_reg(5'h0d, value);
    $display("UI measured %0d codes, true %0.1f", value, 1.0 / step_ui);
    check(ready && locked && !timeout && magnitude(residual_of(0)) <= 0.05 &&
          magnitude(residual_of(1)) <= 0.05, "narrow eyes and long steps trained");
    sep_error = 0.2;
    eye_width = 0.6;
    step_ui   = 0.02;

    // 0.8 Gb/s on the ff step, 66 ps between the slicers that no duty code moves
    cases++;
    step_ui    = 2.12 / 127.0;
    half_split = 66.0 / 1250.0;
    write_reg(5'h01, 16'h0000);
    bring_up("1.6 Gb/s before the 66 ps split", 300000);
    check_centred("1.6 Gb/s trained on the ff step");
    duty_before = duty;
    write_reg(5'h01, 16'h0001);
    bring_up("0.8 Gb/s, 66 ps split", 400000);
    check_centred("0.8 Gb/s with a 66 ps split, both slicers within 0.05 UI");
    check(duty == 6'd0, "0.8 Gb/s duty code left at 0");
    write_reg(5'h01, 16'h0000);
    write_reg(5'h00, 16'h0002);
    wait_words(4);
    wait_settled(2000);
    report_codes("rate change back to 1.6 Gb/s");
    check_centred("rate change to 1.6 Gb/s keeps its trained duty code");
    check(duty == duty_before, "1.6 Gb/s duty code unchanged by the 0.8 Gb/s training");
    half_split = 0.06;

    // clock-to-data phase in 10 steps on the ff step, 0.20 and 0.30 UI of duty error
    foreach (sweep_errors[e]) begin
      cases++;
      worst     = 0.0;
      sep_error = sweep_errors[e];
      for (int n = 0; n < 10; n++) begin
        phase_even = -1.04 + 0.1 * real'(n);
        rx_offset  = 8 + n;
        bring_up($sformatf("ff phase +%0.2f UI, duty error %0.2f UI", 0.06 + 0.1 * real'(n), sep_error), 300000);
        check_centred("bring-up at a swept phase on the ff step");
        if (magnitude(residual_of(0)) > worst) worst = magnitude(residual_of(0));
        if (magnitude(residual_of(1)) > worst) worst = magnitude(residual_of(1));
      end
      $display("worst centring error over the ff phase sweep at %0.2f UI of duty error %0.3f UI", sep_error, worst);
    end
    phase_even = -1.1;
    rx_offset  = 13;

    // duty trial over eye width, duty gain and separation
    foreach (grid_eyes[w]) foreach (grid_gains[g]) foreach (grid_seps[k]) begin
      cases++;
      eye_width = grid_eyes[w];
      duty_ui   = grid_gains[g] * step_ui;
      sep_error = grid_seps[k] * step_ui;
      bring_up($sformatf("trial grid, eye %0.2f UI, gain %0.1f, separation %0.1f codes",
                         eye_width, grid_gains[g], grid_seps[k]), 300000);
      check_centred($sformatf("eye %0.2f UI, gain %0.1f, separation %0.1f codes trained",
                              eye_width, grid_gains[g], grid_seps[k]));
    end
    eye_width = 0.6;
    duty_ui   = 0.015;
    sep_error = 0.2;
    step_ui   = 0.02;

    // RX divider one cycle late after a rate change
    cases++;
    late_at_restart = 1'b1;
    write_reg(5'h01, 16'h0001);
    write_reg(5'h00, 16'h0012);
    wait_words(4);
    wait_settled(2000);
    read_reg(5'h02, value);
    check(!locked && value[7], "late RX divider flagged at the rate change");
    late_at_restart = 1'b0;

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
