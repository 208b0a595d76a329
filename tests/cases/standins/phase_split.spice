.subckt phase_split in ck ckb vdd vss
bp rp vss v = 0.9*(1 + tanh(20*(v(in)-0.9)))
bn rn vss v = 0.9*(1 - tanh(20*(v(in)-0.9)))
rp rp ck 200
cp ck vss 50f
rn rn ckb 200
cn ckb vss 50f
.ends phase_split
