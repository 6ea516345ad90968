* hand-over figures of the whole-circuit wake decks (DUT named XDUT): the rail before SLEEP,
* V(G) at THIN_EN's fall, how long the thin driver had been off by itself when THIN_EN fell,
* and how many times it fired
.meas tran vstart find v(vout) at=2u
.meas tran tthinoff when v(thin_en)='vdd/2' fall=1
.meas tran vg_thin_off find v(xdut.g) when v(thin_en)='vdd/2' fall=1
.meas tran tthinlast when v(xdut.xwake.on)='vdd/2' fall=last
.meas tran handover_ns param='(tthinoff-tthinlast)*1e9'

* The driver's enable is squared with hysteresis (30 and 70 % of VDD) into THINH, and FIRINGS gains 1 V for each
* rise of THINH, from the area between THINH and its 10 ps lagged copy.
BTHINH THINH 0 V='v(xdut.xwake.on) > 0.7*vdd ? 1 : v(xdut.xwake.on) < 0.3*vdd ? 0 : v(thinlag)'
RTHINH THINH THINLAG 1k
CTHINH THINLAG 0 0.01p
BFIRINGS 0 FIRINGS I='max(v(thinh)-v(thinlag), 0)*1p/10p'
CFIRINGS FIRINGS 0 1p
RFIRINGS FIRINGS 0 1T
.meas tran thin_firings max v(firings)
