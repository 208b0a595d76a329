forwarded pair from the gated clock through the route and the RX clock to the rate mux
.include $ROOT/levels/serialiser.spice
.include $ROOT/levels/fwd_clock.spice
.include $ROOT/channel/route.spice

* The lane's own options, because the figure stands in for the lane's clock.
* Device bypass and the looser tolerances save about a third of the CPU.
.options bypass=1 reltol=2e-3 abstol=1e-9 vntol=1e-4

* SUPPLIES
vvdd vdd 0 {vdd}
vvddq vddq 0 {vdd}
vvddqck vddq_ck 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* GATED CLOCK
* As in the launch deck: 800 MHz through 50 ohm into the real clock gate,
* loaded by the serialiser and the forwarded-clock replica. The bytes are
* held at 1, so the data driver stays at rest.
vclk clk_src 0 pulse(0 {vdd} 0.2n 40p 40p 585p 1.25n)
rclk clk_src clk 50
vgate en_src 0 pwl(0 0 1.75n 0 1.8n {vdd})
rgate en_src gate_en 200
xgate clk gate_en gclk park vdd 0 clk_gate
cw_gclk gclk 0 15f
cw_park park 0 2f
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rst_src rst 200
rrst_rx rst_src rst_rx 200
xser hi hi hi hi hi hi hi hi gclk rst bclk dout dprev vdd 0 serialiser
cw_bclk bclk 0 5f
cw_dout dout 0 8f
cw_dprev dprev 0 8f
xdq dout dprev lo lo hi pad_dq vdd vddq 0 tx_driver
rt_dq pad_dq vddq 40
cp_dq pad_dq 0 200f

* FORWARDED PAIR
* The gate parks both legs high until it opens, as in the lane, so the
* route's slow skin branches start from the lane's state.
xfwd gclk park ckt ckbt vdd 0 fwd_clock
cw_ckt ckt 0 8f
cw_ckbt ckbt 0 8f
xckp ckt ckbt lo lo vddq_ck ckp_tx vddq_ck vddq_ck 0 tx_driver
xckn ckbt ckt lo lo vddq_ck ckn_tx vddq_ck vddq_ck 0 tx_driver
xroutep ckp_tx ckp_rx 0 route
xrouten ckn_tx ckn_rx 0 route
ron hi on 1k
xodtp ckp_rx on vdd vddq_ck 0 odt
xodtn ckn_rx on vdd vddq_ck 0 odt

* RX CLOCK TO THE RATE MUX AT DUTY 0, 1.6 Gb/s
roff lo off 1k
xckrx ckp_rx ckn_rx on ckr vdd 0 clk_rx
cw_ckr ckr 0 5f
xduty ckr off off off off off off ckw vdd 0 duty_adjust
cw_ckw ckw 0 3f
xdivrx ckw rst_rx ckh ckhb vdd 0 div2
xrate ckw ckh off ckl vdd 0 mux2
cw_ckl ckl 0 3f

* LINE INPUT
* The delay line's own input buffer loads the mux as in the slice.
xin0 ckl n0 vdd 0 delay_line_inv
xin1 n0 s0 vdd 0 delay_line_inv
cw_s0 s0 0 1f

.save v(clk) v(gclk) v(ckp_tx) v(ckn_tx) v(ckp_rx) v(ckn_rx) v(ckr) v(ckw) v(ckl)
.tran 1p 24n 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
linearize clk gclk ckp_tx ckn_tx ckp_rx ckn_rx ckr ckw ckl
wrdata fwd_pair.dat clk gclk ckp_tx ckn_tx ckp_rx ckn_rx ckr ckw ckl
.endc
.end
