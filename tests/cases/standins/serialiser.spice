.subckt serialiser d0 d1 d2 d3 d4 d5 d6 d7 clk rst bclk dout dprev vdd vss
aadc [clk rst d0 d1 d2 d3 d4 d5 d6 d7] [gc gr i0 i1 i2 i3 i4 i5 i6 i7] sb_adc
aone one sb_one
azero zero sb_zero

* dividers
at4 one gc zero gr q4 q4b sb_tff
at2 one q4 zero gr q2 q2b sb_tff

* byte capture at bclk fall, reload at bclk rise
aa0 i0 q2b zero gr a0 a0b sb_dff
aa1 i1 q2b zero gr a1 a1b sb_dff
aa2 i2 q2b zero gr a2 a2b sb_dff
aa3 i3 q2b zero gr a3 a3b sb_dff
aa4 i4 q2b zero gr a4 a4b sb_dff
aa5 i5 q2b zero gr a5 a5b sb_dff
aa6 i6 q2b zero gr a6 a6b sb_dff
aa7 i7 q2b zero gr a7 a7b sb_dff
ab0 a0 q2 zero gr b0 b0b sb_dff
ab1 a1 q2 zero gr b1 b1b sb_dff
ab2 a2 q2 zero gr b2 b2b sb_dff
ab3 a3 q2 zero gr b3 b3b sb_dff
ab4 a4 q2 zero gr b4 b4b sb_dff
ab5 a5 q2 zero gr b5 b5b sb_dff
ab6 a6 q2 zero gr b6 b6b sb_dff
ab7 a7 q2 zero gr b7 b7b sb_dff
ap7 b7 q2 zero gr p7 p7b sb_dff
adac [q2 q4 gc b0 b1 b2 b3 b4 b5 b6 b7 p7] [bclk vq4 vc v0 v1 v2 v3 v4 v5 v6 v7 vp] sb_dac

* bit select from divider state
bsel sel vss v = v(bclk)>0.9 ? (v(vq4)>0.9 ? (v(vc)>0.9 ? v(v0) : v(v1)) : (v(vc)>0.9 ? v(v2) : v(v3)))
+ : (v(vq4)>0.9 ? (v(vc)>0.9 ? v(v4) : v(v5)) : (v(vc)>0.9 ? v(v6) : v(v7)))
bprv prv vss v = v(bclk)>0.9 ? (v(vq4)>0.9 ? (v(vc)>0.9 ? v(vp) : v(v0)) : (v(vc)>0.9 ? v(v1) : v(v2)))
+ : (v(vq4)>0.9 ? (v(vc)>0.9 ? v(v3) : v(v4)) : (v(vc)>0.9 ? v(v5) : v(v6)))
rsel sel dout 300
csel dout vss 50f
rprv prv dprev 300
cprv dprev vss 50f
.ends serialiser
