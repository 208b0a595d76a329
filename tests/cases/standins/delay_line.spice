.subckt delay_line in code6 code5 code4 code3 code2 code1 code0 range out vdd vss
* The stand-in ignores the code pins and takes its delay from the parameter
* standin_delay, which the stand-in lane sets from the same code.
bin drive vss v = v(in)
rsrc drive a 50
tline a vss b vss z0=50 td={standin_delay}
rload b vss 50
bout raw vss v = 0.9*(1 + tanh(20*(2*v(b)-0.9)))
rout raw out 200
cout out vss 50f
.ends delay_line
