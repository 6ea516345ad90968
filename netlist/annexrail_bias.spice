* annexrail_bias: reference diode and mirrors to the other blocks
.subckt annexrail_bias VIN VSS IBIAS EA_EN PRESET IB_EA IB_WAKE IB_PRESET IB_CLAMP

* reference diode for the 10 uA IBIAS
* long channel for matching, about 0.3 V of overdrive
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* amplifier mirror, 1:1, on with EA_EN
XMEA IEA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMEASW IB_EA EA_EN IEA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wake-comparator mirror, 1:1
* PRESET is high in PREP and WAKE only, so the comparator is biased a cycle before THIN_EN and idle in ACTIVE.
XMWAKE IWAKE IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMWAKESW IB_WAKE PRESET IWAKE VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* standby mirrors, always on
* 1/20 for the clamp stack (0.5 uA) and 1/50 for the preset replica (0.2 uA), by W/L
XMCLAMP IB_CLAMP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=3.5 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPRESET IB_PRESET IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* amplifier keep-alive, always on
* 1/50 of IBIAS holds the amplifier's bias nodes near their working points in standby
XMEAKEEP IB_EA IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=10 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wiring
CIBIAS IBIAS 0 20f
CIEA IEA 0 3f
CIWAKE IWAKE 0 3f
.ends annexrail_bias
