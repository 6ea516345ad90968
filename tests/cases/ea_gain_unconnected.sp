* Gain measures on an amplifier whose input node is not called FB
VTEST INP 0 dc 0 ac 1
GAMP 0 OUT INP 0 1m
ROUT OUT 0 10meg
COUT OUT 0 159.155p
.include ../../benches/include/ea_gain_measures.spice
.end
