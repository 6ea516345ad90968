* Swing measures on a straight line of gain 2000 that never flattens, so the run has no low-G edge
RFB FBSRC FB 1
BG G 0 V=0.9 + 2000*(v(fb)-0.6)
RG G 0 1meg
.include ../../benches/include/swing_measures.spice
.end
