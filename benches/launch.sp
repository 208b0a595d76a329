TX launch delays of data and forwarded clock from the gated clock to the pads
.include $ROOT/levels/serialiser.spice
.include $ROOT/levels/fwd_clock.spice

* Newton tolerances of 1 mV and 10 nA save an eighth of the iterations and
* move no delay by more than 0.1 ps.
.options vntol=1e-3 abstol=1e-8

* Gmin stepping is skipped, so an operating point that direct Newton misses goes straight to
* source stepping. At ff both kinds of gmin stepping failed after 2000 iterations before
* source stepping found the transient's operating point.
.options gminsteps=0

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vterm vterm 0 {vdd}
vhi hi 0 {vdd}

* GATED CLOCK
* 800 MHz through 50 ohm into the clock gate, open from the start, with the
* serialiser and the replica as its loads. The delays are taken from the
* gate's input, so the gate's own duty error reaches the pads as it does in
* the slice.
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
rclk clk_src clk 50
xgate clk hi gclk park vdd 0 clk_gate
cw_gclk gclk 0 15f                 ; wire, gate to serialiser and replica
cw_park park 0 2f

* RESET AND BYTE
* The byte 0 1 1 1 0 0 1 0 repeats, so every byte has a rising and a falling
* data edge after each phase of the final mux, in either bit order. The
* serialiser streams it steadily from about 7 ns at ss, and the measurement of
* benches/model_figures.py starts at 8 ns. Two bytes of steady stream, to
* 18 ns, read every delay within 0.02 ps of three bytes from 9 ns.
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rst_src rst 200
rb0 lo b0 1k
rb1 hi b1 1k
rb2 hi b2 1k
rb3 hi b3 1k
rb4 lo b4 1k
rb5 lo b5 1k
rb6 hi b6 1k
rb7 lo b7 1k
vlo lo 0 0

* DATA PATH
xser b0 b1 b2 b3 b4 b5 b6 b7 gclk rst bclk dout dprev vdd 0 serialiser
cw_bclk bclk 0 5f
cw_dout dout 0 8f                  ; wire to the driver's pre-drivers
cw_dprev dprev 0 8f
xdq dout dprev lo lo hi pad_dq vdd vddq 0 tx_driver

* FORWARDED CLOCK
xfwd gclk park ckt ckbt vdd 0 fwd_clock
cw_ckt ckt 0 8f
cw_ckbt ckbt 0 8f
xckp ckt ckbt lo lo hi pad_ckp vddq vddq 0 tx_driver
xckn ckbt ckt lo lo hi pad_ckn vddq vddq 0 tx_driver

* PAD LOADS
rt_dq pad_dq vterm 40
cp_dq pad_dq 0 200f
rt_ckp pad_ckp vterm 40
cp_ckp pad_ckp 0 200f
rt_ckn pad_ckn vterm 40
cp_ckn pad_ckn 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk gclk dout pad_dq pad_ckp pad_ckn
tran 10p 18n
linearize clk gclk dout pad_dq pad_ckp pad_ckn
wrdata launch.dat clk gclk dout pad_dq pad_ckp pad_ckn
.endc
.end
