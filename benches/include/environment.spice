* reference through its source impedance, bias current with its source impedance
VREFSRC REFSRC 0 0.6
RREF REFSRC VREF 1k
IBIASSRC 0 IBIAS 10u
RBIAS IBIAS 0 10meg
CBIAS IBIAS 0 1p
