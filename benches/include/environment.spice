* reference through its source impedance, bias current with its source impedance
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k
* A generator that sources IBIAS into the pin has its 10 Mohm and 1 pF on one side or the other: to ground
* (ibias_to_vin = 0, the default: 9.94 uA into the pin) or to VIN (ibias_to_vin = 1, as the crossing corners set
* it: 10.1 uA, and the supply's ripple reaches the pin through them). BRET follows the chosen side; the source
* that drives it draws no current from the supply. ngspice's .if can't choose here: it voids the kit's parameters.
.param ibias_to_vin=0
EBRET BRET 0 VIN 0 {ibias_to_vin}
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS BRET 10meg
CBIAS IBIAS BRET 1p
