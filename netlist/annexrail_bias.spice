* annexrail_bias: reference diode and mirrors to the other blocks
.subckt annexrail_bias VIN VSS IBIAS EA_EN PRESET OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER

* reference diode for the 10 uA IBIAS
* long channel for matching, about 0.3 V of overdrive
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* amplifier base mirror, 3 uA, on with EA_EN; the pass block's sense replica adds to it
XMEA IEA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMEASW IB_EA EA_EN IEA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier boost, 2.6:1, on in PREP and WAKE
* Takes the amplifier's bias to about 30 uA, so it moves the gate from the preset to the load's level inside WAKE.
XMEAB IEAB IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=13 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMEABSW IB_EA BOOST IEAB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* boost gate: on at once through either follower (PRESET, or OVER from the overshoot detector), off over
* about 3 us as a 0.2 uA sink discharges CBOOST (1 pF). The slow fade keeps the amplifier quick while the light-load
* loop settles after READY or after a release.
* A sudden drop of the amplifier's bias kicks the gate down and the rail up by some 25 mV at the end of WAKE.
XMBOOSTF VIN PRESET BOOST VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBOOSTO VIN OVER BOOST VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBOOSTREL BOOST IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/50 of IBIAS
XCBOOST BOOST VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* overshoot detector mirror, 1:5, on with EA_EN
XMOVER IOVER IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVERSW IB_OVER EA_EN IOVER VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wake-comparator mirror, 1:1
* PRESET is high in PREP and WAKE only, so the comparator is biased a cycle before THIN_EN and idle in ACTIVE.
XMWAKE IWAKE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMWAKESW IB_WAKE PRESET IWAKE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* standby mirrors, always on
* 1/50 for the preset replica (0.2 uA) by W/L, and about 1/500 for the clamp (20 nA) from a 0.5/90 composite
XMCLAMP1 IB_CLAMP IBIAS ICLAMP1 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP2 ICLAMP1 IBIAS ICLAMP2 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP3 ICLAMP2 IBIAS ICLAMP3 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP4 ICLAMP3 IBIAS ICLAMP4 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP5 ICLAMP4 IBIAS ICLAMP5 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP6 ICLAMP5 IBIAS ICLAMP6 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP7 ICLAMP6 IBIAS ICLAMP7 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP8 ICLAMP7 IBIAS ICLAMP8 VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCLAMP9 ICLAMP8 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPRESET IB_PRESET IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* amplifier keep-alive, always on
* 1/50 of IBIAS holds the amplifier's bias nodes near their working points in standby
XMEAKEEP IB_EA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
CIBIAS IBIAS 0 20f
CIEA IEA 0 3f
CIEAB IEAB 0 3f
CBOOST BOOST 0 5f
CIWAKE IWAKE 0 3f
CIOVER IOVER 0 2f
.ends annexrail_bias
