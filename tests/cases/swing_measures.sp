* Known answer for the swing measures: G = 0.9 + 0.6 tanh(a (FB - 0.6)), peak gain 0.6 a
.param a=10000
.param sign=1
VFB FB 0 0.6
BG G 0 V=0.9 + sign*0.6*tanh(a*(v(fb)-0.6))
RG G 0 1meg
.include ../../benches/include/swing_measures.spice
.end
