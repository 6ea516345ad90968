* Annexrail: whole circuit from power-up through standby, wake and 1 mA
.include ../netlist/annexrail.spice
.include include/environment.spice
.include include/sequencer.spice
.param vdd=1.8

* supply ramps up in 5 us
VSUP SUP 0 pwl(0 0 5u {vdd})
RSUP SUP SUPL 1
LSUP SUPL VIN 2n

* 10 MHz clock with 2 ns edges; reset until 6 us, SLEEP falls at 12 us
VCLK CLK 0 pulse(0 {vdd} 0 2n 2n 48n 100n)
VRST RST_N 0 pwl(0 0 6u 0 6.002u {vdd})
VSLEEP SLEEP 0 pwl(0 {vdd} 12.03u {vdd} 12.032u 0)

* WAKE_CYCLES = 6
VWC3 WC3 0 0
VWC2 WC2 0 {vdd}
VWC1 WC1 0 {vdd}
VWC0 WC0 0 0

XCTRL CLK RST_N SLEEP WC3 WC2 WC1 WC0 VIN 0 EA_EN PASS_EN PRESET THIN_EN READY annexrail_ctrl
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN PRESET THIN_EN annexrail

* SRAM load: 10 uA in standby, 1 mA once READY has risen
ILOAD VOUT 0 pwl(0 10u 14u 10u 15u 1m)
CLOAD VOUT 0 200p

.save v(vout) v(ready)
.tran 2n 24u
.meas tran tready when v(ready)='vdd/2' rise=1
.meas tran vout avg v(vout) from=22u to=24u
.meas tran vout_err_mv param='abs(vout-1.2)*1000'
.end
