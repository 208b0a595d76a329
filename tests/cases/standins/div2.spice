.subckt div2 clk rst q qb vdd vss
aadc [clk rst] [dc dr] sb_adc
azero zero sb_zero
aone one sb_one
atff one dc zero dr dq dqb sb_tff
adac [dq dqb] [q qb] sb_dac
.ends div2
