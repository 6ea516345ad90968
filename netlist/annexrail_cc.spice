* annexrail_cc: Miller capacitor with its zero resistor, and the active feed-forward capacitor
.subckt annexrail_cc G VOUT VSENSE FB VREF VIN VSS PASS_EN PRESET

* Miller capacitor, about 4 pF
XCC MID VOUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* zero resistor, about 16 kohm, puts a left-half-plane zero near the light-load output pole
XRZ G MID 0 sky130_fd_pr__res_high_po w=1.41 l=70

* active feed-forward capacitor, 3.6 pF from the divider's top (VSENSE) to FB in ACTIVE and DRAIN
* With the divider's own 1.1 pF it puts a zero and a pole near 0.35 and 0.7 MHz, where the light-load crossover
* lies. In PREP and WAKE it would make FB lead the charging rail by some 70 mV and stop the thin segment early,
* so there its lower plate is parked on VREF, the level FB regulates to, and the switch-over kicks FB very little.
XCFFA VSENSE FFX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCFFB VSENSE FFX sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMFFFB FFX ACTIVE FB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMFFREF FFX ACTIVEB VREF VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ACTIVE = PASS_EN and not PRESET
XMPRESETBP PRESETB PRESET VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRESETBN PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNANDP1 ACTIVEB PASS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNANDP2 ACTIVEB PRESETB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNANDN1 ACTIVEB PASS_EN NANDS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNANDN2 NANDS PRESETB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMACTIVEP ACTIVE ACTIVEB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMACTIVEN ACTIVE ACTIVEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
CMID MID 0 10f
CFFX FFX 0 10f
CACTIVE ACTIVE 0 2f
CACTIVEB ACTIVEB 0 2f
CPRESETB PRESETB 0 2f
CNANDS NANDS 0 1f
.ends annexrail_cc
