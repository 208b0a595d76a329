.subckt deserialiser even odd ck ckb rst q0 q1 q2 q3 q4 q5 q6 q7 bclk vdd vss
aadc [even odd ck ckb rst] [de do dck dckb dr] sb_adc
azero zero sb_zero
aone one sb_one

* dividers
at4 one dck zero dr r4 r4b sb_tff
at2 one r4 zero dr r2 r2b sb_tff

* even sampled mid-valid on ckb, odd on ck
ae0 de dckb zero dr e0 e0b sb_dff
ae1 e0 dckb zero dr e1 e1b sb_dff
ae2 e1 dckb zero dr e2 e2b sb_dff
ae3 e2 dckb zero dr e3 e3b sb_dff
ao0 do dck zero dr o0 o0b sb_dff
ao1 o0 dck zero dr o1 o1b sb_dff
ao2 o1 dck zero dr o2 o2b sb_dff
ao3 o2 dck zero dr o3 o3b sb_dff

* word capture after the odd chain has shifted, then retimed to change at bclk fall
aw0 e3 r2 zero dr w0 w0b sb_dff
aw1 o3 r2 zero dr w1 w1b sb_dff
aw2 e2 r2 zero dr w2 w2b sb_dff
aw3 o2 r2 zero dr w3 w3b sb_dff
aw4 e1 r2 zero dr w4 w4b sb_dff
aw5 o1 r2 zero dr w5 w5b sb_dff
aw6 e0 r2 zero dr w6 w6b sb_dff
aw7 o0 r2 zero dr w7 w7b sb_dff
ax0 w0 r2b zero dr x0 x0b sb_dff
ax1 w1 r2b zero dr x1 x1b sb_dff
ax2 w2 r2b zero dr x2 x2b sb_dff
ax3 w3 r2b zero dr x3 x3b sb_dff
ax4 w4 r2b zero dr x4 x4b sb_dff
ax5 w5 r2b zero dr x5 x5b sb_dff
ax6 w6 r2b zero dr x6 x6b sb_dff
ax7 w7 r2b zero dr x7 x7b sb_dff
adac [x0 x1 x2 x3 x4 x5 x6 x7 r2] [q0 q1 q2 q3 q4 q5 q6 q7 bclk] sb_dac
.ends deserialiser
