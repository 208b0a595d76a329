.model sb_fwd_or d_or(rise_delay=10p fall_delay=10p)
.subckt fwd_clock clk park ck ckb vdd vss
aadc [clk park] [dc dp] sb_adc
ainv dc dcb sb_inv
aork [dc dp] dk sb_fwd_or
aorb [dcb dp] dkb sb_fwd_or
adac [dk dkb] [ck ckb] sb_dac
.ends fwd_clock
