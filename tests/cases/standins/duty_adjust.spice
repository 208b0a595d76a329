.subckt duty_adjust in duty5 duty4 duty3 duty2 duty1 duty0 out vdd vss
* The stand-in ignores the duty code and passes the clock on.
bduty raw vss v = 0.9*(1 + tanh(20*(v(in)-0.9)))
rduty raw out 200
cduty out vss 20f
.ends duty_adjust
