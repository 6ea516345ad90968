* supply through its wiring
VSUP SUP 0 {vdd}
RSUP SUP SUPL 1
LSUP SUPL VIN 2n
