.subckt sr_latch s r q qb vdd vss
* active-low set and reset
aadc [s r] [ds dr] sb_adc
azero zero sb_zero
ainvs ds dsb sb_inv
ainvr dr drb sb_inv
alat dsb dsb zero drb lq lqb sb_dlatch
adac [lq lqb] [q qb] sb_dac
.ends sr_latch
