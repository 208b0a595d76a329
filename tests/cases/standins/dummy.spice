.subckt dummy a vdd vss
r1 a vss 1k
.ends dummy
