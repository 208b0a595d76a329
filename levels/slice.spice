.subckt slice clk rst_tx gate_en b0 b1 b2 b3 b4 b5 b6 b7 bclk_tx wclk
+ de1 de0 oe dq_tx ckp_tx ckn_tx
+ dq_rx ckp_rx ckn_rx rst_rx odt_en ref_en ck_en
+ refe5 refe4 refe3 refe2 refe1 refe0 refo5 refo4 refo3 refo2 refo1 refo0
+ dly6 dly5 dly4 dly3 dly2 dly1 dly0 range rate_half
+ duty5 duty4 duty3 duty2 duty1 duty0
+ q0 q1 q2 q3 q4 q5 q6 q7 bclk_rx
+ vdd vddq vddq_ck vss

* TX CLOCKS
xword clk rst_tx wclk vdd vss word_clock
xgate clk gate_en gclk park vdd vss clk_gate
cw_gclk gclk vss 15f  $ wire, gate to serialiser and replica
cw_park park vss 2f

* TX DATA
xser b0 b1 b2 b3 b4 b5 b6 b7 gclk rst_tx bclk_tx dout dprev vdd vss serialiser
cw_dout dout vss 8f  $ wire to the driver's pre-drivers
cw_dprev dprev vss 8f
xdq dout dprev de1 de0 oe dq_tx vdd vddq vss tx_driver

* FORWARDED CLOCK
* The clock drivers and their terminations sit on vddq_ck so that their
* energy is reported apart from the data path. The replica parks the pair
* high while the gate is shut, and the drivers' oe stays on, because a park
* through oe reaches the pads ahead of the last gated pulse.
xfwd gclk park ckt ckbt vdd vss fwd_clock
cw_ckt ckt vss 8f
cw_ckbt ckbt vss 8f
xckp ckt ckbt vss vss vddq_ck ckp_tx vddq_ck vddq_ck vss tx_driver
xckn ckbt ckt vss vss vddq_ck ckn_tx vddq_ck vddq_ck vss tx_driver

* RX TERMINATION AND REFERENCE
xodt dq_rx odt_en vdd vddq vss odt
xodtp ckp_rx odt_en vdd vddq_ck vss odt
xodtn ckn_rx odt_en vdd vddq_ck vss odt
xladder ref_en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vddq vss ref_ladder
xsele tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 refe5 refe4 refe3 refe2 refe1 refe0 vref_e vdd vss ref_select
xselo tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 refo5 refo4 refo3 refo2 refo1 refo0 vref_o vdd vss ref_select

* RX CLOCK
xckrx ckp_rx ckn_rx ck_en ckr vdd vss clk_rx
cw_ckr ckr vss 5f
xduty ckr duty5 duty4 duty3 duty2 duty1 duty0 ckw vdd vss duty_adjust
cw_ckw ckw vss 3f
xdivrx ckw rst_rx ckh ckhb vdd vss div2
xrate ckw ckh rate_half ckl vdd vss mux2
cw_ckl ckl vss 3f
xdelay ckl dly6 dly5 dly4 dly3 dly2 dly1 dly0 range ckd vdd vss delay_line
cw_ckd ckd vss 5f
xsplit ckd cke cko vdd vss phase_split
cw_cke cke vss 10f  $ wire to the even slicer and the deserialiser
cw_cko cko vss 10f

* SLICERS
cw_dq dq_rx vss 20f  $ pad to both slicers
xsae dq_rx vref_e cke sae_p sae_n vdd vss strongarm
xsao dq_rx vref_o cko sao_p sao_n vdd vss strongarm
xsre sae_n sae_p even even_b vdd vss sr_latch
xsro sao_n sao_p odd odd_b vdd vss sr_latch
cw_even even vss 5f
cw_odd odd vss 5f

* RX DATA
xdes even odd cke cko rst_rx q0 q1 q2 q3 q4 q5 q6 q7 bclk_rx vdd vss deserialiser
.ends slice
