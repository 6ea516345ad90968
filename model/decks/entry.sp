* Annexrail model comparison: standby entry from ACTIVE at a light load, controls from sources
.include ../../netlist/annexrail.spice
.include ../../benches/include/environment.spice
.include ../../benches/include/supply.spice
.param iload=20u
.param tfall=1u
.param tstop=11u
.csparam half={vdd/2}

* PASS_EN falls at {tfall} and EA_EN one clock period later, as the sequencer drives them, with 2 ns edges
VPASS PASS_EN 0 pwl(0 {vdd} {tfall} {vdd} {tfall+2n} 0)
VEA EA_EN 0 pwl(0 {vdd} {tfall+100n} {vdd} {tfall+102n} 0)
XDUT VIN 0 VOUT VREF IBIAS EA_EN PASS_EN 0 0 annexrail
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

.save v(vout) v(pass_en)
.tran 2n {tstop}

.control
run
meas tran pass_fall when v(pass_en)=$&half fall=1
meas tran rail_at_fall find v(vout) when v(pass_en)=$&half fall=1
wrdata entry_rail.txt v(vout)
.endc
.end
