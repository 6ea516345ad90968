* Known answer for the swing measures: G = 0.9 + 0.6 tanh(a (FB - 0.6)), peak gain 0.6 a, optional one-point jump
.param a=10000
.param sign=1
.param jump=0
.param fbjump=0.59981
RFB FBSRC FB 1
BG G 0 V=0.9 + sign*0.6*tanh(a*(v(fb)-0.6)) + jump*u(v(fb)-fbjump)*u(fbjump+8u-v(fb))
RG G 0 1meg
.include ../../benches/include/swing_measures.spice
.end
