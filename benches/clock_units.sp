delay-line unit weights and code-0 delays from the rate mux to the slicer clocks
.include $ROOT/levels/deserialiser.spice

* SCHEDULE
* The figures script sets pace (the corner's delay scale) and tmax (the largest
* time step). Settings s0 to s7 hold range 1 at code 0 and then at delay code
* 1, 2, 4 ... 64, and s8 range 0 at code 0. Each setting changes the code and
* then sends five edges into the rate mux: a falling edge, a rising and a
* falling edge 625 ps apart (the history of 1.6 Gb/s), and a rising and a
* falling edge 1.25 ns apart (0.8 Gb/s). An edge's delay through the line
* depends on how long its loads were charged before it, which is the half
* period ahead of it. The next change waits until the last edge has left the
* line, which leaves 0.28 to 0.6 ns at every corner (wl and wu, the code-0
* delay and the code-1 weight at range 1, scaled by pace). The line's first
* half ends at node a, which carries range 0's code weights, because at range
* 0 the code reaches no load after that node.
.param lead=0.3n
.param wl={pace*4.0n} wu={pace*22p} ws={lead+3.75n+wl+0.3n}
.param s0=1n s1={s0+ws} s2={s1+ws+wu} s3={s2+ws+2*wu} s4={s3+ws+4*wu} s5={s4+ws+8*wu}
.param s6={s5+ws+16*wu} s7={s6+ws+32*wu} s8={s7+ws+64*wu} tend={s8+lead+3.75n+0.55*wl+0.3n}

* Newton tolerances of 1 mV and 10 nA save a sixth of the iterations and move
* no figure by more than 1 ps. The step cap sets the accuracy.
.options vntol=1e-3 abstol=1e-8

* SUPPLIES
vvdd vdd 0 {vdd}

* SETTING MARKER
* Steps from k to k + 1 where setting k begins. It drives nothing, and it ramps
* with the code lines so that it adds no breakpoint of its own.
vmark mark 0 pwl(0 0 {s0} 0 {s0+30p} 1 {s1} 1 {s1+30p} 2 {s2} 2 {s2+30p} 3 {s3} 3 {s3+30p} 4
+ {s4} 4 {s4+30p} 5 {s5} 5 {s5+30p} 6 {s6} 6 {s6+30p} 7 {s7} 7 {s7+30p} 8 {s8} 8 {s8+30p} 9)

* CLOCK INTO THE RATE MUX
* 40 ps edges through 100 ohm into duty_adjust's output buffer, the stage that
* drives ckw in the slice, with div2 on ckw as its other load. The buffer
* inverts, so the source carries the pattern upside down.
vin in_src 0 pwl(0 {vdd} {s0-0.3n} {vdd} {s0-0.3n+40p} 0 {s0+lead} 0 {s0+lead+40p} {vdd}
+ {s0+lead+625p} {vdd} {s0+lead+625p+40p} 0 {s0+lead+1.25n} 0 {s0+lead+1.25n+40p} {vdd}
+ {s0+lead+2.5n} {vdd} {s0+lead+2.5n+40p} 0 {s0+lead+3.75n} 0 {s0+lead+3.75n+40p} {vdd}
+ {s1-0.3n} {vdd} {s1-0.3n+40p} 0 {s1+lead} 0 {s1+lead+40p} {vdd}
+ {s1+lead+625p} {vdd} {s1+lead+625p+40p} 0 {s1+lead+1.25n} 0 {s1+lead+1.25n+40p} {vdd}
+ {s1+lead+2.5n} {vdd} {s1+lead+2.5n+40p} 0 {s1+lead+3.75n} 0 {s1+lead+3.75n+40p} {vdd}
+ {s2-0.3n} {vdd} {s2-0.3n+40p} 0 {s2+lead} 0 {s2+lead+40p} {vdd}
+ {s2+lead+625p} {vdd} {s2+lead+625p+40p} 0 {s2+lead+1.25n} 0 {s2+lead+1.25n+40p} {vdd}
+ {s2+lead+2.5n} {vdd} {s2+lead+2.5n+40p} 0 {s2+lead+3.75n} 0 {s2+lead+3.75n+40p} {vdd}
+ {s3-0.3n} {vdd} {s3-0.3n+40p} 0 {s3+lead} 0 {s3+lead+40p} {vdd}
+ {s3+lead+625p} {vdd} {s3+lead+625p+40p} 0 {s3+lead+1.25n} 0 {s3+lead+1.25n+40p} {vdd}
+ {s3+lead+2.5n} {vdd} {s3+lead+2.5n+40p} 0 {s3+lead+3.75n} 0 {s3+lead+3.75n+40p} {vdd}
+ {s4-0.3n} {vdd} {s4-0.3n+40p} 0 {s4+lead} 0 {s4+lead+40p} {vdd}
+ {s4+lead+625p} {vdd} {s4+lead+625p+40p} 0 {s4+lead+1.25n} 0 {s4+lead+1.25n+40p} {vdd}
+ {s4+lead+2.5n} {vdd} {s4+lead+2.5n+40p} 0 {s4+lead+3.75n} 0 {s4+lead+3.75n+40p} {vdd}
+ {s5-0.3n} {vdd} {s5-0.3n+40p} 0 {s5+lead} 0 {s5+lead+40p} {vdd}
+ {s5+lead+625p} {vdd} {s5+lead+625p+40p} 0 {s5+lead+1.25n} 0 {s5+lead+1.25n+40p} {vdd}
+ {s5+lead+2.5n} {vdd} {s5+lead+2.5n+40p} 0 {s5+lead+3.75n} 0 {s5+lead+3.75n+40p} {vdd}
+ {s6-0.3n} {vdd} {s6-0.3n+40p} 0 {s6+lead} 0 {s6+lead+40p} {vdd}
+ {s6+lead+625p} {vdd} {s6+lead+625p+40p} 0 {s6+lead+1.25n} 0 {s6+lead+1.25n+40p} {vdd}
+ {s6+lead+2.5n} {vdd} {s6+lead+2.5n+40p} 0 {s6+lead+3.75n} 0 {s6+lead+3.75n+40p} {vdd}
+ {s7-0.3n} {vdd} {s7-0.3n+40p} 0 {s7+lead} 0 {s7+lead+40p} {vdd}
+ {s7+lead+625p} {vdd} {s7+lead+625p+40p} 0 {s7+lead+1.25n} 0 {s7+lead+1.25n+40p} {vdd}
+ {s7+lead+2.5n} {vdd} {s7+lead+2.5n+40p} 0 {s7+lead+3.75n} 0 {s7+lead+3.75n+40p} {vdd}
+ {s8-0.3n} {vdd} {s8-0.3n+40p} 0 {s8+lead} 0 {s8+lead+40p} {vdd}
+ {s8+lead+625p} {vdd} {s8+lead+625p+40p} 0 {s8+lead+1.25n} 0 {s8+lead+1.25n+40p} {vdd}
+ {s8+lead+2.5n} {vdd} {s8+lead+2.5n+40p} 0 {s8+lead+3.75n} 0 {s8+lead+3.75n+40p} {vdd})
rin in_src in 100
xdrv in ckw vdd 0 duty_adjust_drv
cw_ckw ckw 0 3f
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rst_src rst_rx 200
xdivrx ckw rst_rx ckh ckhb vdd 0 div2
vlo s_rate 0 0
rrh s_rate rate_half 1k
xrate ckw ckh rate_half ckl vdd 0 mux2
cw_ckl ckl 0 3f

* CODES
vd6 s_dly6 0 pwl(0 0 {s7} 0 {s7+30p} {vdd} {s8} {vdd} {s8+30p} 0)
vd5 s_dly5 0 pwl(0 0 {s6} 0 {s6+30p} {vdd} {s7} {vdd} {s7+30p} 0)
vd4 s_dly4 0 pwl(0 0 {s5} 0 {s5+30p} {vdd} {s6} {vdd} {s6+30p} 0)
vd3 s_dly3 0 pwl(0 0 {s4} 0 {s4+30p} {vdd} {s5} {vdd} {s5+30p} 0)
vd2 s_dly2 0 pwl(0 0 {s3} 0 {s3+30p} {vdd} {s4} {vdd} {s4+30p} 0)
vd1 s_dly1 0 pwl(0 0 {s2} 0 {s2+30p} {vdd} {s3} {vdd} {s3+30p} 0)
vd0 s_dly0 0 pwl(0 0 {s1} 0 {s1+30p} {vdd} {s2} {vdd} {s2+30p} 0)
vrg s_range 0 pwl(0 {vdd} {s8} {vdd} {s8+30p} 0)
rd6 s_dly6 dly6 1k
rd5 s_dly5 dly5 1k
rd4 s_dly4 dly4 1k
rd3 s_dly3 dly3 1k
rd2 s_dly2 dly2 1k
rd1 s_dly1 dly1 1k
rd0 s_dly0 dly0 1k
rrg s_range range 1k

* LINE AND PHASE SPLIT
xdelay ckl dly6 dly5 dly4 dly3 dly2 dly1 dly0 range ckd vdd 0 delay_line
cw_ckd ckd 0 5f
xsplit ckd cke cko vdd 0 phase_split
cw_cke cke 0 10f
cw_cko cko 0 10f

* SLICERS AND DESERIALISER
* They load the split's outputs as in the slice.
vdq dq_src 0 {0.75*vdd+0.05}
rdq dq_src dq_rx 20
cpad dq_rx 0 220f
vref ref_src 0 {0.75*vdd}
rref ref_src vref 2.5k
cref vref 0 1p
xsae dq_rx vref cke sae_p sae_n vdd 0 strongarm
xsao dq_rx vref cko sao_p sao_n vdd 0 strongarm
xsre sae_n sae_p even even_b vdd 0 sr_latch
xsro sao_n sao_p odd odd_b vdd 0 sr_latch
cw_even even 0 5f
cw_odd odd 0 5f
xdes even odd cke cko rst_rx q0 q1 q2 q3 q4 q5 q6 q7 bclk_rx vdd 0 deserialiser
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cq4 q4 0 10f
cq5 q5 0 10f
cq6 q6 0 10f
cq7 q7 0 10f
cbclk bclk_rx 0 10f

.save v(mark) v(ckl) v(xdelay.a) v(cke) v(cko)
.tran 1p {tend} 0 {tmax}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let half_line = v(xdelay.a)
wrdata clock_units.dat mark ckl half_line cke cko
.endc
.end
