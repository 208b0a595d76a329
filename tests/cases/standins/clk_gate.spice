.subckt clk_gate clk en gclk vdd vss
aadc [clk en] [dc de] sb_adc
ainv dc dcb sb_inv
alat de dcb zero zero le leb sb_dlatch
azero zero sb_zero
aand [dc le] dg sb_and
adac [dg] [gclk] sb_dac
.ends clk_gate
