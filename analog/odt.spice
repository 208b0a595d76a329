.subckt odt pad en vdd vddq vss

* ENABLE
Xenbp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=1.16 as=2.32 pd=8.58 ps=17.16        ; static, charges 750 um of switch gates within a few ns
Xenbn enb en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TERMINATION LEGS
* 24 units of 960 ohm at tt, the driver's own unit, so both ends drift together over corners.
Xrt pad mid vss sky130_fd_pr__res_high_po w=2.85 l=6.2 m=24                                     ; 849 ohm per unit
Xpt mid enb vddq vddq sky130_fd_pr__pfet_01v8 w=31 l=0.15 ad=4.495 as=5.619 pd=33.32 ps=41.65 m=24  ; about 110 ohm per unit, 11% of the leg

* WIRE ESTIMATES
Cwpad pad vss 20f
Cwenb enb vss 20f

.ends odt
