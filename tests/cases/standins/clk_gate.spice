.subckt clk_gate clk en gclk park vdd vss
aadc [clk en] [dc de] sb_adc
ainv dc dcb sb_inv
alat de dcb zero zero le leb sb_dlatch
apark leb dc zero zero pk pkb sb_dlatch
azero zero sb_zero
aand [dc le] dg sb_and
adac [dg pk] [gclk park] sb_dac
.ends clk_gate
