.subckt ref_ladder
+ en tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30
+ tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46
+ tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
+ tap63 vddq vss

* ENABLE FOOT
Xfoot foot en vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ under 0.4 unit at ss, keeps tap0 below 0.6 VDDQ

* STRING
Xunit0 foot low1 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4 $ four 15.5 um2 segments, 0.4% sigma a unit, most current the 250 uA cap allows at ff
Xunit1 low1 low2 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit2 low2 low3 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit3 low3 low4 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit4 low4 low5 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit5 low5 low6 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit6 low6 low7 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit7 low7 low8 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit8 low8 low9 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit9 low9 low10 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit10 low10 low11 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit11 low11 low12 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit12 low12 low13 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit13 low13 low14 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit14 low14 low15 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit15 low15 low16 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit16 low16 low17 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit17 low17 low18 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit18 low18 low19 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit19 low19 low20 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit20 low20 low21 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit21 low21 low22 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit22 low22 low23 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit23 low23 low24 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit24 low24 low25 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit25 low25 low26 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit26 low26 low27 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit27 low27 low28 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit28 low28 low29 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit29 low29 low30 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit30 low30 low31 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit31 low31 low32 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit32 low32 low33 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit33 low33 low34 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit34 low34 low35 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit35 low35 low36 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit36 low36 low37 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit37 low37 low38 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit38 low38 low39 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit39 low39 low40 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit40 low40 low41 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit41 low41 low42 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit42 low42 low43 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit43 low43 low44 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit44 low44 low45 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit45 low45 low46 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit46 low46 low47 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit47 low47 low48 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit48 low48 low49 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit49 low49 low50 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit50 low50 low51 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit51 low51 low52 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit52 low52 low53 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit53 low53 low54 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit54 low54 low55 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit55 low55 low56 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit56 low56 low57 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit57 low57 low58 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit58 low58 low59 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit59 low59 low60 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit60 low60 low61 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit61 low61 low62 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit62 low62 low63 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit63 low63 low64 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit64 low64 low65 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit65 low65 low66 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit66 low66 low67 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit67 low67 low68 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit68 low68 low69 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit69 low69 low70 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit70 low70 low71 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit71 low71 low72 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit72 low72 low73 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit73 low73 low74 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit74 low74 low75 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit75 low75 low76 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit76 low76 low77 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit77 low77 low78 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit78 low78 low79 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit79 low79 low80 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit80 low80 low81 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit81 low81 low82 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit82 low82 low83 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit83 low83 low84 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit84 low84 low85 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit85 low85 low86 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit86 low86 low87 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit87 low87 low88 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit88 low88 low89 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit89 low89 low90 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit90 low90 low91 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit91 low91 low92 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit92 low92 low93 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit93 low93 low94 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit94 low94 low95 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit95 low95 low96 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit96 low96 low97 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit97 low97 low98 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit98 low98 low99 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit99 low99 low100 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit100 low100 low101 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit101 low101 low102 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit102 low102 low103 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit103 low103 low104 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit104 low104 tap0 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit105 tap0 tap1 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit106 tap1 tap2 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit107 tap2 tap3 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit108 tap3 tap4 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit109 tap4 tap5 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit110 tap5 tap6 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit111 tap6 tap7 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit112 tap7 tap8 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit113 tap8 tap9 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit114 tap9 tap10 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit115 tap10 tap11 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit116 tap11 tap12 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit117 tap12 tap13 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit118 tap13 tap14 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit119 tap14 tap15 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit120 tap15 tap16 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit121 tap16 tap17 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit122 tap17 tap18 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit123 tap18 tap19 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit124 tap19 tap20 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit125 tap20 tap21 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit126 tap21 tap22 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit127 tap22 tap23 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit128 tap23 tap24 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit129 tap24 tap25 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit130 tap25 tap26 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit131 tap26 tap27 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit132 tap27 tap28 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit133 tap28 tap29 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit134 tap29 tap30 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit135 tap30 tap31 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit136 tap31 tap32 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit137 tap32 tap33 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit138 tap33 tap34 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit139 tap34 tap35 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit140 tap35 tap36 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit141 tap36 tap37 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit142 tap37 tap38 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit143 tap38 tap39 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit144 tap39 tap40 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit145 tap40 tap41 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit146 tap41 tap42 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit147 tap42 tap43 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit148 tap43 tap44 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit149 tap44 tap45 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit150 tap45 tap46 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit151 tap46 tap47 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit152 tap47 tap48 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit153 tap48 tap49 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit154 tap49 tap50 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit155 tap50 tap51 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit156 tap51 tap52 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit157 tap52 tap53 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit158 tap53 tap54 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit159 tap54 tap55 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit160 tap55 tap56 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit161 tap56 tap57 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit162 tap57 tap58 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit163 tap58 tap59 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit164 tap59 tap60 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit165 tap60 tap61 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit166 tap61 tap62 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit167 tap62 tap63 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit168 tap63 high1 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit169 high1 high2 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit170 high2 high3 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit171 high3 high4 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit172 high4 high5 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit173 high5 high6 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit174 high6 high7 vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4
Xunit175 high7 vddq vss sky130_fd_pr__res_high_po w=5.73 l=2.7 mult=4 m=4

* WIRE ESTIMATES
Cwire0 tap0 vss 2f
Cwire1 tap1 vss 2f
Cwire2 tap2 vss 2f
Cwire3 tap3 vss 2f
Cwire4 tap4 vss 2f
Cwire5 tap5 vss 2f
Cwire6 tap6 vss 2f
Cwire7 tap7 vss 2f
Cwire8 tap8 vss 2f
Cwire9 tap9 vss 2f
Cwire10 tap10 vss 2f
Cwire11 tap11 vss 2f
Cwire12 tap12 vss 2f
Cwire13 tap13 vss 2f
Cwire14 tap14 vss 2f
Cwire15 tap15 vss 2f
Cwire16 tap16 vss 2f
Cwire17 tap17 vss 2f
Cwire18 tap18 vss 2f
Cwire19 tap19 vss 2f
Cwire20 tap20 vss 2f
Cwire21 tap21 vss 2f
Cwire22 tap22 vss 2f
Cwire23 tap23 vss 2f
Cwire24 tap24 vss 2f
Cwire25 tap25 vss 2f
Cwire26 tap26 vss 2f
Cwire27 tap27 vss 2f
Cwire28 tap28 vss 2f
Cwire29 tap29 vss 2f
Cwire30 tap30 vss 2f
Cwire31 tap31 vss 2f
Cwire32 tap32 vss 2f
Cwire33 tap33 vss 2f
Cwire34 tap34 vss 2f
Cwire35 tap35 vss 2f
Cwire36 tap36 vss 2f
Cwire37 tap37 vss 2f
Cwire38 tap38 vss 2f
Cwire39 tap39 vss 2f
Cwire40 tap40 vss 2f
Cwire41 tap41 vss 2f
Cwire42 tap42 vss 2f
Cwire43 tap43 vss 2f
Cwire44 tap44 vss 2f
Cwire45 tap45 vss 2f
Cwire46 tap46 vss 2f
Cwire47 tap47 vss 2f
Cwire48 tap48 vss 2f
Cwire49 tap49 vss 2f
Cwire50 tap50 vss 2f
Cwire51 tap51 vss 2f
Cwire52 tap52 vss 2f
Cwire53 tap53 vss 2f
Cwire54 tap54 vss 2f
Cwire55 tap55 vss 2f
Cwire56 tap56 vss 2f
Cwire57 tap57 vss 2f
Cwire58 tap58 vss 2f
Cwire59 tap59 vss 2f
Cwire60 tap60 vss 2f
Cwire61 tap61 vss 2f
Cwire62 tap62 vss 2f
Cwire63 tap63 vss 2f
.ends ref_ladder
