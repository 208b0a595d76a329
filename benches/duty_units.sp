duty-adjust unit weights and code-0 delays from the clock pads to the rate mux
.include $ROOT/levels/deserialiser.spice

* SCHEDULE
* The figures script sets pace (the corner's delay scale) and tmax (the largest
* time step). Settings s0 to s6 run at 1.6 Gb/s with duty code 0, -32, 1, 2,
* 4, 8 and 16, and s7 at 0.8 Gb/s with code 0. A setting lasts one and a half
* periods, for an edge and the opposite edge before it to enter duty_adjust
* after the change, then the block's delay scaled by pace, then 200 ps. Only
* the -32 step narrows the pulses in flight, by at most 32 duty steps.
* The slowest edge (code 16 falling, or code 0 through the rate mux) took
* 1.53, 2.02 and 1.25 ns at tt, ss and ff, which 1.45 ns of pace leaves
* 145, 235 and 280 ps of slack on an edge that enters as late as it can.
* s7 ends a period after its setting length, because its divided edge can
* come up to 3.75 ns after the change.
.param t1=1.5n tper=1.25n
.param du={1.5*tper+pace*1.45n+0.2n}
.param s0={t1+2*tper} s1={s0+du} s2={s1+du} s3={s2+du} s4={s3+du} s5={s4+du} s6={s5+du} s7={s6+du}
.param tend={s7+du+tper}

* Newton tolerances of 1 mV and 10 nA save a sixth of the iterations and move
* no figure by more than 1 ps. The step cap sets the accuracy.
.options vntol=1e-3 abstol=1e-8

* SUPPLIES
vvdd vdd 0 {vdd}

* SETTING MARKER
* Steps from k to k + 1 where setting k begins. It drives nothing.
vmark mark 0 pwl(0 0 {s0} 0 {s0+1p} 1 {s1} 1 {s1+1p} 2 {s2} 2 {s2+1p} 3 {s3} 3 {s3+1p} 4
+ {s4} 4 {s4+1p} 5 {s5} 5 {s5+1p} 6 {s6} 6 {s6+1p} 7 {s7} 7 {s7+1p} 8)

* FORWARDED PAIR AT THE PADS
* 400 mV peak differential about 1.4 V with 200 ps edges, each leg behind
* 40 ohm with the route's 200 fF of pad. The pair starts with ckp low, so
* every node starts from a known state and edges can be counted.
vckp ckp_src 0 pulse(1.2 1.6 {t1} 200p 200p 425p 1.25n)
vckn ckn_src 0 pulse(1.6 1.2 {t1} 200p 200p 425p 1.25n)
rckp ckp_src ckp_rx 40
rckn ckn_src ckn_rx 40
cckp ckp_rx 0 200f
cckn ckn_rx 0 200f
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rst_src rst_rx 200

* CODES
vu5 s_duty5 0 pwl(0 0 {s1} 0 {s1+30p} {vdd} {s2} {vdd} {s2+30p} 0)
vu4 s_duty4 0 pwl(0 0 {s6} 0 {s6+30p} {vdd} {s7} {vdd} {s7+30p} 0)
vu3 s_duty3 0 pwl(0 0 {s5} 0 {s5+30p} {vdd} {s6} {vdd} {s6+30p} 0)
vu2 s_duty2 0 pwl(0 0 {s4} 0 {s4+30p} {vdd} {s5} {vdd} {s5+30p} 0)
vu1 s_duty1 0 pwl(0 0 {s3} 0 {s3+30p} {vdd} {s4} {vdd} {s4+30p} 0)
vu0 s_duty0 0 pwl(0 0 {s2} 0 {s2+30p} {vdd} {s3} {vdd} {s3+30p} 0)
ru5 s_duty5 duty5 1k
ru4 s_duty4 duty4 1k
ru3 s_duty3 duty3 1k
ru2 s_duty2 duty2 1k
ru1 s_duty1 duty1 1k
ru0 s_duty0 duty0 1k
vrh s_rate 0 pwl(0 0 {s7} 0 {s7+30p} {vdd})
rrh s_rate rate_half 1k
von s_on 0 {vdd}
rcken s_on ck_en 1k

* RX CLOCK TO THE RATE MUX
xckrx ckp_rx ckn_rx ck_en ckr vdd 0 clk_rx
cw_ckr ckr 0 5f
xduty ckr duty5 duty4 duty3 duty2 duty1 duty0 ckw vdd 0 duty_adjust
cw_ckw ckw 0 3f
xdivrx ckw rst_rx ckh ckhb vdd 0 div2
xrate ckw ckh rate_half ckl vdd 0 mux2
cw_ckl ckl 0 3f

* LINE INPUT
* The delay line's own input buffer loads the mux as in the slice.
xin0 ckl n0 vdd 0 delay_line_inv
xin1 n0 s0 vdd 0 delay_line_inv
cw_s0 s0 0 1f

.save v(mark) v(ckp_rx) v(ckn_rx) v(ckr) v(ckw) v(ckh) v(ckl)
.tran 1p {tend} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata duty_units.dat mark ckp_rx ckn_rx ckr ckw ckh ckl
.endc
.end
