* binary-weighted stand-in for the channel, each bit's weight in 1.5 mV steps, for the dacstep bench's arithmetic
.param lsb = 1.5m
.param offset = -24m
.param weight4 = 16
.param weight3 = 8
.param weight2 = 4
.param weight1 = 2
.param weight0 = 1

vdd vdd 0 1.8
bdac if_p if_n v = {offset} + {lsb} * ({weight4} * u(v(code4) - 0.9) + {weight3} * u(v(code3) - 0.9)
+ + {weight2} * u(v(code2) - 0.9) + {weight1} * u(v(code1) - 0.9) + {weight0} * u(v(code0) - 0.9))
rreturn if_n 0 1k
