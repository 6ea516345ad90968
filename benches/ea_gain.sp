* Annexrail error amplifier alone: open-loop gain from FB to OUT at 1 kHz
.include ../netlist/annexrail_ea.spice
.include include/supply.spice
.param vdd=1.8
.param vout_dc=0.9

* reference through its source impedance
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k

* bias current sunk out of IB, as the bias block's mirror does
IIB IB 0 10u
RIB IB 0 10meg
CIB IB 0 1p

XDUT VIN 0 VREF FB OUT IB VIN annexrail_ea

* pass gate
CGATE OUT 0 8p

* DC servo
* OUT rises with FB, so the servo inverts OUT around its target and reaches FB through 1 GH only.
* At 1 kHz the inductor is open and the 1 F capacitor ties FB to the test source.
BSERVO SERVO 0 V={0.6 + vout_dc} - V(OUT)
LSERVO SERVO FB 1g
CTEST FB TEST 1
VTEST TEST 0 dc 0 ac 1

.include include/ea_gain_measures.spice
.end
