* hand-over figures of the whole-circuit wake decks (DUT named XDUT): the rail before SLEEP,
* V(G) at THIN_EN's fall, and how long the thin driver had been off by itself when THIN_EN fell
.meas tran vstart find v(vout) at=2u
.meas tran tthinoff when v(thin_en)='vdd/2' fall=1
.meas tran vg_thin_off find v(xdut.g) when v(thin_en)='vdd/2' fall=1
.meas tran tthinlast when v(xdut.xwake.on)='vdd/2' fall=last
.meas tran handover_ns param='(tthinoff-tthinlast)*1e9'
