.subckt strongarm inp inn clk outp outn vdd vss
* samples at the clock's rising edge; outn falls on a 1, outp on a 0, both high in reset
bcmp cmp vss v = 0.9*(1 + tanh(500*v(inp,inn)))
aadc [cmp clk] [dcmp dclk] sb_adc
azero zero sb_zero
aff dcmp dclk zero zero dq dqb sb_dff
aop [dclk dq] lp sb_and
aon [dclk dqb] ln sb_and
ainvp lp lpb sb_inv
ainvn ln lnb sb_inv
adac [lpb lnb] [outn outp] sb_dac
.ends strongarm
