* Annexrail: amplifier output swing, lowest G with at least 60 dB of gain
.include include/annexrail_ammeters.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8

* whole regulator in ACTIVE at 2 mA, on its own copy of the environment; its copy of the top level reads the
* replica's current at IA in a 0 V source, which keeps working once the pass block is drawn and renumbered
.subckt swing_regulator VOUT
.include include/environment.spice
.include include/supply.spice
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail_ammeters
ILOAD VOUT 0 2m
CLOAD VOUT 0 200p
.ends swing_regulator
XREG VOUTREG swing_regulator

* amplifier with its bias, loaded by the pass gate and the Miller network; the rail held at 1.2 V
* The replica's output IA is cut from IB_EA and returned to VIN, and IIA sinks its 2 mA current instead.
* Left in place, the replica closes a regenerative loop through the amplifier's bias, and the sweep reads
* the fold of that loop instead of the amplifier's swing.
XBIAS VIN 0 IBIAS VIN 0 OVER IB_EA IB_WAKE IB_PRESET IB_CLAMP IB_OVER annexrail_bias
XEA VIN 0 VREF FB G IB_EA VIN annexrail_ea
XPASS VIN 0 G VOUT VIN 0 IB_PRESET VIN 0 VREF IB_OVER OVER annexrail_pass
XCC G VOUT VOUT FB VREF VIN 0 VIN 0 annexrail_cc
VOUT VOUT 0 1.2
VIBWAKE IB_WAKE 0 0.6
VIBCLAMP IB_CLAMP 0 0.6
IIA IB_EA 0 0

* FB from the divider's tap resistance
RFB FBSRC FB 42k

* replica current at 2 mA
* The regulator is switched off after its operating point, so the sweep solves the amplifier alone.
.control
op
let ia_2ma = v.xreg.xdut.vamib_pass#branch
let ia_2ma_ua = ia_2ma*1e6
let vout_2ma = v(voutreg)
print ia_2ma_ua
print vout_2ma
if ia_2ma > 0
  alter iia dc = ia_2ma
else
  echo "ia_2ma_ua failed: the replica carries no current at 2 mA"
  quit 1
end
alter v.xreg.vsup dc = 0
.endc

.include include/swing_measures.spice
.end
