* SR LATCH
* Active-low set and reset charge a held level.
.subckt sr_latch s r q qb vdd vss
bq vss q i = 1m*(0.5*(1 - tanh(20*(v(s) - 0.9)))*(1.8 - v(q)) - 0.5*(1 - tanh(20*(v(r) - 0.9)))*v(q))
cq q vss 10f
rq q vss 1e12
bqb qb vss v = 1.8 - v(q)
.ends sr_latch
