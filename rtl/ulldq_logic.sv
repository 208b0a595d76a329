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
  output logic        div_rst,       // TX and RX dividers and the FIFO pointers, asserted only while the gate is shut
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

endmodule
