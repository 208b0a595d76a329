.subckt ref_ladder en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 vddq vss
rtop vddq tap63 400
r63 tap63 tap62 50
r62 tap62 tap61 50
r61 tap61 tap60 50
r60 tap60 tap59 50
r59 tap59 tap58 50
r58 tap58 tap57 50
r57 tap57 tap56 50
r56 tap56 tap55 50
r55 tap55 tap54 50
r54 tap54 tap53 50
r53 tap53 tap52 50
r52 tap52 tap51 50
r51 tap51 tap50 50
r50 tap50 tap49 50
r49 tap49 tap48 50
r48 tap48 tap47 50
r47 tap47 tap46 50
r46 tap46 tap45 50
r45 tap45 tap44 50
r44 tap44 tap43 50
r43 tap43 tap42 50
r42 tap42 tap41 50
r41 tap41 tap40 50
r40 tap40 tap39 50
r39 tap39 tap38 50
r38 tap38 tap37 50
r37 tap37 tap36 50
r36 tap36 tap35 50
r35 tap35 tap34 50
r34 tap34 tap33 50
r33 tap33 tap32 50
r32 tap32 tap31 50
r31 tap31 tap30 50
r30 tap30 tap29 50
r29 tap29 tap28 50
r28 tap28 tap27 50
r27 tap27 tap26 50
r26 tap26 tap25 50
r25 tap25 tap24 50
r24 tap24 tap23 50
r23 tap23 tap22 50
r22 tap22 tap21 50
r21 tap21 tap20 50
r20 tap20 tap19 50
r19 tap19 tap18 50
r18 tap18 tap17 50
r17 tap17 tap16 50
r16 tap16 tap15 50
r15 tap15 tap14 50
r14 tap14 tap13 50
r13 tap13 tap12 50
r12 tap12 tap11 50
r11 tap11 tap10 50
r10 tap10 tap9 50
r9 tap9 tap8 50
r8 tap8 tap7 50
r7 tap7 tap6 50
r6 tap6 tap5 50
r5 tap5 tap4 50
r4 tap4 tap3 50
r3 tap3 tap2 50
r2 tap2 tap1 50
r1 tap1 tap0 50
rbot tap0 bot 5250
bsw bot vss i = min(max(v(en)/1.8, 0), 1)*v(bot,vss)/1
.ends ref_ladder
