.subckt clk_rx ckp ckn en ck vdd vss
bck raw vss v = min(max(v(en)/1.8, 0), 1)*0.9*(1 + tanh(40*v(ckp,ckn)))
rck raw ck 200
cck ck vss 50f
.ends clk_rx
