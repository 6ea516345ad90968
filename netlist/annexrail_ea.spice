* Annexrail error amplifier, folded cascode with PMOS input

.subckt annexrail_ea VIN VSS VREF FB OUT IB EN

* input pair, two units a side for a cross-quad
XMP1A FOLD1 FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=34 L=2.8 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ area for offset, W/L for gm1 near 120 uS
XMP1B FOLD1 FB TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=34 L=2.8 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ as MP1A
XMP2A FOLD2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=34 L=2.8 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ as MP1A
XMP2B FOLD2 VREF TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=34 L=2.8 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58 $ as MP1A

* reference and tail
XMPREF IB IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=10 L=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um, leaves IB near 1.05 V
XMPTAIL TAIL IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, sets the slew

* bias branches
XMPBN BN IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
XMNBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1:8 to the sinks
XMPBNC BNC IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA
XMNBNC BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=14 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, folding nodes near 0.24 V
XMNBPC BPC BN VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=3.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 2 uA
XMPBPC BPC BPC VIN VIN sky130_fd_pr__pfet_01v8_lvt W=1 L=3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak diode, mirror tops near 0.35 V drain headroom

* folding sinks
* The sinks carry twice the pair current, so after the pair they are the largest offset term. They are kept
* long, giving up some low-side swing for it.
XMN1 FOLD1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=3.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ 20 uA, vdsat near 0.14 V
XMN2 FOLD2 BN VSS VSS sky130_fd_pr__nfet_01v8 W=28 L=3.5 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ as MN1

* NMOS cascodes
XMN3 MIRIN BNC FOLD1 VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide for swing, L=1 for gain
XMN4 OUT BNC FOLD2 VSS sky130_fd_pr__nfet_01v8 W=12 L=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as MN3

* cascode mirror load
* The top gate area is a compromise. More area lowers the offset but pulls the mirror pole below 30 MHz.
XMP3 TOP1 MIRIN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=2.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 10 uA, vdsat near 0.25 V
XMP4 TOP2 MIRIN VIN VIN sky130_fd_pr__pfet_01v8_lvt W=16 L=2.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as MP3
XMP5 MIRIN BPC TOP1 VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for high-side swing
XMP6 OUT BPC TOP2 VIN sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ as MP5

* power down
* The bias block keeps about 0.2 uA flowing into IB in standby, so every node idles near its working point and
* the pair's gate charge does not kick FB when EN rises. EN only releases OUT, which is held at VIN while low.
XMPOFF OUT EN VIN VIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no DC current

.ends annexrail_ea
