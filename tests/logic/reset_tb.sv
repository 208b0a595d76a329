`timescale 1ps/1ps

module reset_tb;

  localparam int RUN_WORDS = 400;

  logic        wclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        bclk_tx = 1'b0;
  logic        bclk_rx = 1'b0;
  logic        reg_write = 1'b0;
  logic [4:0]  reg_addr = 5'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic [15:0] tx_word = 16'h1234;
  logic [7:0]  rx_byte = 8'h5a;

  logic [15:0] reg_rdata;
  logic [15:0] rx_word;
  logic        rx_valid, gate_en, div_rst, rate_half, odt_en, drv_oe, ref_en, ck_en;
  logic [1:0]  de;
  logic [5:0]  ref_even, ref_odd, duty;
  logic [6:0]  delay;
  logic        range;
  logic [7:0]  tx_byte;
  logic        ready, locked, timeout;
  logic [2:0]  timeout_step;
  logic [3:0]  state;

  ulldq_logic dut (.*);

  // CLOCKS
  // Word clock 10 ns, byte clocks 5 ns and free-running, with the RX clock at an unrelated phase.
  always #5000 wclk = !wclk;
  initial begin
    #2000;
    forever #2500 bclk_tx = !bclk_tx;
  end
  initial begin
    #3700;
    forever #2500 bclk_rx = !bclk_rx;
  end
  always @(posedge bclk_rx) rx_byte <= {rx_byte[6:0], rx_byte[7] ^ rx_byte[5]};

  // OUTPUT BITS
  logic [103:0] outputs;
  logic [103:0] unknown;
  int           words;

  assign outputs = {reg_rdata, rx_word, rx_valid, gate_en, div_rst, rate_half, odt_en, drv_oe,
                    ref_en, ck_en, de, ref_even, ref_odd, delay, range, duty, tx_byte,
                    ready, locked, timeout, timeout_step, state};

  initial begin
    unknown = '0;
    words   = 0;
    repeat (5) @(posedge wclk);
    @(negedge wclk) rst_n = 1'b1;

    forever begin
      @(posedge wclk);
      #1;
      for (int i = 0; i < $bits(outputs); i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
      words++;
    end
  end

  // STIMULUS
  // Walk the read address over the map and start a bring-up, so that the
  // sequencer and the data path leave their reset state.
  initial begin
    @(posedge rst_n);
    repeat (10) @(negedge wclk);
    reg_write = 1'b1;
    reg_addr  = 5'h00;
    reg_wdata = 16'h0001;
    @(negedge wclk);
    reg_write = 1'b0;
    for (int n = 0; n < RUN_WORDS; n++) begin
      @(negedge wclk);
      reg_addr = 5'(n);
    end
    $display("words_after_release = %0d", words);
    $display("unknown_outputs = %0d", $countones(unknown));
    for (int i = 0; i < $bits(outputs); i++)
      if (unknown[i])
        $display("unknown bit %0d", i);
    $finish;
  end

endmodule
