.model sb_mux_or d_or(rise_delay=10p fall_delay=10p)
.subckt mux2 a b sel y vdd vss
aadc [a b sel] [da db ds] sb_adc
ainv ds dsb sb_inv
aanda [da dsb] ya sb_and
aandb [db ds] yb sb_and
aor [ya yb] dy sb_mux_or
adac [dy] [y] sb_dac
.ends mux2
