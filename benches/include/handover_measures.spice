* hand-over figures of the whole-circuit wake decks (DUT named XDUT): the rail before SLEEP,
* V(G) at THIN_EN's fall, how long the thin driver had been off by itself when THIN_EN fell,
* and how many times it fired
.meas tran vstart find v(vout) at=2u
.meas tran tthinoff when v(thin_en)='vdd/2' fall=1
.meas tran vg_thin_off find v(xdut.g) when v(thin_en)='vdd/2' fall=1
.meas tran tthinlast when v(xdut.xwake.on)='vdd/2' fall=last
.meas tran handover_ns param='(tthinoff-tthinlast)*1e9'

* driver enable squared, 30 and 70 % hysteresis
* THINH is charged toward 1 or 0 (10 ps) outside the band and holds its charge inside it. Its capacitor returns
* through VTHINH, so FIRINGS can take the charging current and gain 1 V for each full rise of THINH.
BTHINH 0 THINH I='v(xdut.xwake.on) > 0.7*vdd ? 1m*(1-v(thinh)) : v(xdut.xwake.on) < 0.3*vdd ? -1m*v(thinh) : 0'
CTHINH THINH THINHRETURN 0.01p
VTHINH THINHRETURN 0 0
RTHINH THINH 0 1T

* rise counter
BFIRINGS 0 FIRINGS I='max(i(vthinh), 0)*1p/10f'
CFIRINGS FIRINGS 0 1p
RFIRINGS FIRINGS 0 1T
.meas tran thin_firings max v(firings)
