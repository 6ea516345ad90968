* annexrail_cc: Miller capacitor with its zero resistor, VOUT to the pass gate
.subckt annexrail_cc G VOUT

* Miller capacitor, about 4 pF
XCC MID VOUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* zero resistor, about 16 kohm, puts a left-half-plane zero near the light-load output pole
XRZ G MID 0 sky130_fd_pr__res_high_po w=1.41 l=70

* wiring
CMID MID 0 10f
.ends annexrail_cc
