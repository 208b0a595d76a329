.subckt fwd_clock clk ck ckb vdd vss
aadc [clk] [dc] sb_adc
ainv dc dcb sb_inv
adac [dc dcb] [ck ckb] sb_dac
.ends fwd_clock
