* a stand-in whose negative output is never driven, so the bench cannot measure a step
vdd vdd 0 1.8
bdac if_p 0 v = 1.5m * (16 * u(v(code4) - 0.9) + 8 * u(v(code3) - 0.9) + 4 * u(v(code2) - 0.9)
+ + 2 * u(v(code1) - 0.9) + u(v(code0) - 0.9))
