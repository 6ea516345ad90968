* Annexrail: load release with the amplifier's and the overshoot detector's offsets
.include include/annexrail_offsets.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8
.param ilow=0
.param trelease=5u
.param tstop=30u
* input offsets, set by a run: 3 sigma of the ea_offset row's bar (2.5 mV) and of the over_offset row's bar
.param vos_ea=0 vos_over=0

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail_offsets vos_ea={vos_ea} vos_over={vos_over}

* SRAM load
ILOAD VOUT 0 pwl(0 2m {trelease} 2m {trelease+1u} {ilow})
CLOAD VOUT 0 200p

.save v(vout) i(vsup)
.tran 5n {tstop}
.include include/release_measures.spice
.end
