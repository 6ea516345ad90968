* Known answer for the gain measures: 80 dB with a pole at 100 Hz, so 59.96 dB at 1 kHz and unity at 1 MHz
.param gm=1m
.param sign=1
VTEST FB 0 dc 0 ac 1
GAMP 0 OUT FB 0 {sign*gm}
ROUT OUT 0 10meg
COUT OUT 0 159.155p
.include ../../benches/include/ea_gain_measures.spice
.end
