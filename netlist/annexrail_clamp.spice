* annexrail_clamp: retention source follower with its bias stack

.subckt annexrail_clamp VIN VSS VOUT IB

* bias from IB
XMPIB1 IB IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt, so IB sits 0.4 to 0.74 V below VIN and the bias mirror keeps its headroom
XMPIB2 IB IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ second diode unit, the stack gets half of IB
XMPST VG IB VIN VIN sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 0.25 uA into the stack, L=4 for output resistance

* stack
XMR VG VG NA VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one follower unit, its VGS cancels the follower's over process and temperature
XMA1 NA NA NM VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.5/20 composite in strong inversion near its zero-TC point, sets the level
XMA2 NM NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ lower half of the composite

* bleed, 8 x 0.25 uA
* Each bleed unit repeats the series pair of the stack diode, so the 1:8 copy holds without a cascode.
XMB0T VOUT NA NB0 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches XMA1
XMB0B NB0 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ matches XMA2
XMB1T VOUT NA NB1 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB1B NB1 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB2T VOUT NA NB2 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB2B NB2 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB3T VOUT NA NB3 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB3B NB3 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB4T VOUT NA NB4 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB4B NB4 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB5T VOUT NA NB5 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB5B NB5 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB6T VOUT NA NB6 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB6B NB6 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB7T VOUT NA NB7 VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit
XMB7B NB7 NA VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ bleed unit

* follower, 20 units
* The follower is native so that VG stays near 1.06 V at ss_cold and 20 uA, 0.56 V under VIN. A 200/0.5 lvt
* follower with its body at VSS would need VG near 1.53 V there, too close to VIN for the PMOS source.
XMF01 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 20 units against XMR put the replica density inside the 2 to 22 uA span
XMF02 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF03 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF04 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF05 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF06 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF07 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF08 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF09 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF10 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF11 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF12 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF13 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF14 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF15 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF16 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF17 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF18 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF19 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit
XMF20 VIN VG VOUT VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ follower unit

* wire loads
CWVG VG VSS 20f
CWNA NA VSS 15f
CWNM NM VSS 2f
CWIB IB VSS 20f
CWOUT VOUT VSS 30f
CWNB0 NB0 VSS 2f
CWNB1 NB1 VSS 2f
CWNB2 NB2 VSS 2f
CWNB3 NB3 VSS 2f
CWNB4 NB4 VSS 2f
CWNB5 NB5 VSS 2f
CWNB6 NB6 VSS 2f
CWNB7 NB7 VSS 2f

.ends annexrail_clamp
