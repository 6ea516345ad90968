* annexrail_wake: thin-oxide wake-up segment, its current limit and stop comparator
.subckt annexrail_wake VIN VSS VOUT FBW VREF IB EN G

* current-limit replica, 10 uA from IB
XMREP IB IB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thin segment, 80 replicas wide: about 0.4 mA at ss_cold and 0.8 mA at ff_hot while its gate sits on IB
XMTHIN VOUT TG VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=16 m=16

* gate switches: TG follows IB while ON is high, else VIN
XMTGN TG ON IB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTGP TG ONB IB VIN sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOFF TG ON VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* stop comparator tail, 80 uA (8 x the replica)
* IB comes only in PREP and WAKE, so the speed costs neither standby nor active current.
XMTAIL TAIL IB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input pair, lvt for the 0.6 V common mode
* 96 um2 a side for an offset sigma of 1.47 mV at the pin (6 um2 a side gave 6.25 mV); see the thin_offset row
XMINW MIRROR FBW TAIL VIN sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMINR CO VREF TAIL VIN sky130_fd_pr__pfet_01v8_lvt L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror load; CO falls while the rail is below the stop
* 24 um2 each, long channel, so the loads add little to the pair's offset
XMLOADD MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLOADO CO MIRROR VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* stop hysteresis, on while the driver is off
* A 0.5 uA sink taken from the diode side lowers the falling trip by about 2.5 mV at FBW, so ripple on a rail
* that settles just above the stop can't fire the driver again. The rising trip, which ends a firing, stays put.
XMHYSTSINK HYST ASSISTBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=7 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/28 of ASSISTBIAS
XMHYSTSWITCH MIRROR ONB HYST VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, the mirror load's W/L against half the tail current
* It trips where the pair balances, so the stop does not move with the logic threshold;
* a sixth of the load's area keeps CO light and the stop fast.
XMS2N CO2 CO VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2P CO2 IB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ONB = NAND(EN, CO2); CO2 is high while the rail is below the stop
* CO2 floats while IB is off, so it only drives one input of the NAND, which EN holds.
XMNAP1 ONB EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAP2 ONB CO2 VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN1 ONB CO2 NAND VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNAN2 NAND EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ON
XMI2P ON ONB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2N ON ONB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hand-over assist
* While the thin driver fires, a 14 uA sink also pulls the pass gate down, so the thick device takes over the load
* within a few firings instead of waiting for the amplifier's small error. The sink is a mirror of IB, because a
* sink set by the supply pulled the gate too far at 1.98 V and the rail overshot.
XMASSISTREF ASSISTBIAS IB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
XMASSISTDIODE ASSISTBIAS ASSISTBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMASSIST G ON ASSIST VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMASSISTSINK ASSIST ASSISTBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
CTG TG 0 20f
CTAIL TAIL 0 5f
CMIRROR MIRROR 0 3f
CCO CO 0 3f
CCO2 CO2 0 3f
CONB ONB 0 3f
CON ON 0 5f
CNAND NAND 0 1f
CHYST HYST 0 1f
.ends annexrail_wake
