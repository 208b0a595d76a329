TX launch delays of data and forwarded clock from the gated clock to the pads
.include $ROOT/levels/serialiser.spice
.include $ROOT/levels/fwd_clock.spice

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vterm vterm 0 {vdd}
vhi hi 0 {vdd}

* GATED CLOCK
* 800 MHz through 50 ohm and two inverters, standing in for the clock gate's
* output stage. The delays are taken from gclk, so only its edge rate matters.
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
rclk clk_src clk_in 50
xg1p gclk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xg1n gclk_b clk_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p gclk gclk_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xg2n gclk gclk_b 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_gclk gclk 0 15f                 ; wire, gate to serialiser and replica

* RESET AND BYTE
* The byte 0 1 1 1 0 0 1 0 repeats, so every byte has a rising and a falling
* data edge after each phase of the final mux, in either bit order. The
* serialiser streams it steadily from about 9 ns, where the measurement of
* benches/model_figures.py starts.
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
xfwd gclk lo ckt ckbt vdd 0 fwd_clock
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
tran 10p 15.5n
linearize gclk dout pad_dq pad_ckp pad_ckn
wrdata launch.dat gclk dout pad_dq pad_ckp pad_ckn
.endc
.end
