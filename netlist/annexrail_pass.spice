* annexrail_pass: thick-oxide pass device, gate pull-up and gate preset clamp
.subckt annexrail_pass VIN VSS G VOUT PASS_EN PRESET IB IA FBO VREF IBO OVER

* pass device
* 12 x 100 um carries 2 mA at ss_cold 1.62 V with G near 0.45 V and 0.4 V across it
XMPASS VOUT G VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=100 nf=1 ad=29 as=29 pd=200.58 ps=200.58 mult=12 m=12

* gate pull-up, on while PASS_EN is low
* L=0.5 because at L=0.15 its off-state leakage loaded the gate at the hot corner and cut the amplifier gain
XMPULL G PASS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preset replica
* 1/24 of the pass width at IB (0.2 uA) puts RP where the pass device carries about 5 uA
XMREP RP RP VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 ad=14.5 as=14.5 pd=100.58 ps=100.58

* ceiling raise in ACTIVE
* From the end of WAKE a shift device 15 times wider joins XMSHIFT, so the ceiling rises by about 100 mV. At the
* preset level the clamp's subthreshold current loaded G at no load and 85 C, and the rail sat 10 mV high.
* The raise stays off in standby, so IB needs no time to come back down in PREP. RP sits near VIN - 0.55 V at
* the fast corner and near 0.4 V at the slow one, so the switch is a transmission gate.
XMSHIFTW SHIFTW IB RP RP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=60 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMRAISEN SHIFTW RAISE IB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRAISEP SHIFTW RAISEB IB VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAISE = PASS_EN and not PRESET
XMPRESETBP PRESETB PRESET VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPRESETBN PRESETB PRESET VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMNANDP1 RAISEB PASS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNANDP2 RAISEB PRESETB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNANDN1 RAISEB PASS_EN NANDS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNANDN2 NANDS PRESETB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRAISEIP RAISE RAISEB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRAISEIN RAISE RAISEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* level shift, matched to the clamp follower below
XMSHIFT IB IB RP RP sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The replica chain runs in standby too, because IB could only settle at 0.2 uA once PREP had begun.
* follower clamp: G is pulled down whenever it rises above RP, in every mode but standby
* 5x the shift device, so it holds about 1 uA at the ceiling and slews G from VIN inside the PREP cycle.
* It stays on in ACTIVE: divider and bleed draw more than the ceiling's 5 uA, so regulation never needs G
* above it, and after a wake-up overshoot the amplifier starts back from the ceiling instead of from VIN.
XMCLAMP CD IB G G sky130_fd_pr__pfet_01v8_lvt L=0.5 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMCLAMPEN CD PASS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* load-following amplifier bias
* A 1/1000 replica of the pass device adds its current to the amplifier's bias, so the amplifier idles near 3 uA
* at light load, where the output pole is low, and runs near 5 uA at 2 mA.
XMSENSE SENSE G VIN VIN sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMSENSED SENSE SENSE VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSENSEM IA SENSE VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* overshoot detector
* FBO is the divider tap one unit below FB, so the detector trips at 1.228 V, above the 24 mV window. Its low
* 3 sigma still reaches the highest no-load level at ff_hot (see the overshoot detector note). OVER boosts the
* amplifier's bias in annexrail_bias, so that after a load release the amplifier slews G up at once instead of at
* the light-load bias that the pass current asks for. Operating points are at tt in steady regulation, where FBO
* sits 14 mV below VREF.
XMOREF IBO IBO VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.6 uA, IB_OVER
* 4.3 uA: on a release the first stage's speed at small overdrive follows the pair's gm, and the 4 um tail's
* 2.6 uA answered in 71 to 82 ns. Four times XMOREF's width gives 2.6 times its current: the wider device's
* threshold sits 40 mV higher.
XMOTAIL OTAIL IBO VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 4.3 uA
* 60/3 lvt for an offset sigma near 1.2 mV; OTAIL sits at VREF plus its |VGS|, 1.22 V (1.04 V at ff, 1.62 V,
* 85 C). Two fingers share one drain, which halves the junction on OCO.
XMOINO OCO FBO OTAIL VIN sky130_fd_pr__pfet_01v8_lvt L=3 W=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
XMOINR OMIR VREF OTAIL VIN sky130_fd_pr__pfet_01v8_lvt L=3 W=60 nf=2 ad=8.7 as=17.4 pd=60.58 ps=121.16
* W/L of 1, so that the mirror sits low, at 0.65 V (0.63 V at ff, 1.62 V, 85 C), 2.1 uA each: OCO can rise
* only to about OTAIL - 80 mV, 1.13 V here, and stays 0.32 V or more above the mirror, near which the second
* stage trips, at the sign-off corners and at ff, 1.62 V, 85 C. L of 8 keeps their mismatch small beside the
* pair's.
XMOLOADD OMIR OMIR VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMOLOADO OCO OMIR VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* second stage: half the load's W/L against XMOS2P's 1.6 uA, so it trips close to where the pair balances
* Smallest width, so that OCO is light and the detector answers a release within 48 to 74 ns. With OCO at
* 1.13 V it holds OCO2 at 29 mV.
XMOS2N OCO2 OCO VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMOS2P OCO2 IBO VIN VIN sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.6 uA

* OVERB = NAND(PASS_EN, OCO2), OVER its inverse; OVERB is at VIN and OVER at 0 V in steady regulation
XMOVERBP1 OVERB PASS_EN VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVERBP2 OVERB OCO2 VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVERBN1 OVERB OCO2 OVERS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVERBN2 OVERS PASS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVERP OVER OVERB VIN VIN sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOVERN OVER OVERB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* active bleed, on with PASS_EN
* About 9 uA keeps the ceiling current under the rail's smallest draw from PREP on, at every corner, so the rail
* can't creep up at light load while the gate sits on the ceiling.
XMBLEED VOUT PASS_EN VSS VSS sky130_fd_pr__nfet_01v8 L=16 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wiring
CG G 0 30f
CRP RP 0 5f
CIB IB 0 5f
CCD CD 0 3f
CSHIFTW SHIFTW 0 3f
CRAISE RAISE 0 2f
CRAISEB RAISEB 0 2f
CPRESETB PRESETB 0 2f
CSENSE SENSE 0 3f
COTAIL OTAIL 0 5f
COMIR OMIR 0 3f
COCO OCO 0 3f
COCO2 OCO2 0 3f
COVERB OVERB 0 2f
COVERS OVERS 0 1f
COVER OVER 0 3f
.ends annexrail_pass
