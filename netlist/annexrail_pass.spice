* annexrail_pass: thick-oxide pass device, gate pull-up and gate preset clamp
.subckt annexrail_pass VIN VSS G VOUT PASS_EN IB

* pass device
* 12 x 100 um carries 2 mA at ss_cold 1.62 V with G near 0.45 V and 0.4 V across it
XMPASS VOUT G VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 mult=12 m=12

* gate pull-up, on while PASS_EN is low
* L=0.5 because at L=0.15 its off-state leakage loaded the gate at the hot corner and cut the amplifier gain
XMPULL G PASS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset replica
* 1/24 of the pass width at IB (0.2 uA) puts RP where the pass device carries about 5 uA
XMREP RP RP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* level shift, matched to the clamp follower below
XMSHIFT IB IB RP RP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The replica chain runs in standby too, because IB could only settle at 0.2 uA once PREP had begun.
* follower clamp: G is pulled down whenever it rises above RP, in every mode but standby
* 5x the shift device, so it holds about 1 uA at the ceiling and slews G from VIN inside the PREP cycle.
* It stays on in ACTIVE: divider and bleed draw more than the ceiling's 5 uA, so regulation never needs G
* above it, and after a wake-up overshoot the amplifier starts back from the ceiling instead of from VIN.
XMCLAMP CD IB G G sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCLAMPEN CD PASS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* active bleed, on with PASS_EN
* About 9 uA keeps the ceiling current under the rail's smallest draw from PREP on, at every corner, so the rail
* can't creep up at light load while the gate sits on the ceiling.
XMBLEED VOUT PASS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
CG G 0 30f
CRP RP 0 5f
CIB IB 0 5f
CCD CD 0 3f
.ends annexrail_pass
