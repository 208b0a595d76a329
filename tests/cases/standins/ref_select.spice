.subckt ref_select tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 code5 code4 code3 code2 code1 code0 vref vdd vss
* reads the ladder's own end taps so it tracks VDDQ and the string's current
bsel raw vss v = v(tap0) + (1*(v(code0)>0.9 ? 1 : 0) + 2*(v(code1)>0.9 ? 1 : 0) + 4*(v(code2)>0.9 ? 1 : 0) + 8*(v(code3)>0.9 ? 1 : 0) + 16*(v(code4)>0.9 ? 1 : 0) + 32*(v(code5)>0.9 ? 1 : 0))*(v(tap63)-v(tap0))/63
rsel raw vref 2k
cref vref vss 1p
.ends ref_select
