.subckt word_clock clk rst wclk vdd vss
aadc [clk rst] [dc dr] sb_adc
aone one sb_one
azero zero sb_zero
at1 one dc zero dr a ab sb_tff
at2 one a zero dr b bb sb_tff
at3 one b zero dr c cb sb_tff
adac [c] [wclk] sb_dac
.ends word_clock
