.subckt strongarm inp inn clk outp outn vdd vss
* samples at the clock's rising edge; outp falls on a 1, outn on a 0, both high in reset
bcmp cmp vss v = v(inp,inn) > 0 ? 1.8 : 0
aadc [cmp clk] [dcmp dclk] sb_adc
azero zero sb_zero
aff dcmp dclk zero zero dq dqb sb_dff
aop [dclk dq] lp sb_and
aon [dclk dqb] ln sb_and
ainvp lp lpb sb_inv
ainvn ln lnb sb_inv
adac [lpb lnb] [outp outn] sb_dac
.ends strongarm
