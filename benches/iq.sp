* Annexrail: quiescent current, active, split between the blocks
.include include/annexrail_ammeters.spice
.include include/environment.spice
.include include/supply.spice
.param vdd=1.8
.param iload=1e-4

* active, static controls
XDUT VIN 0 VOUT VREF IBIAS VIN VIN 0 0 annexrail_ammeters

* SRAM load
ILOAD VOUT 0 {iload}
CLOAD VOUT 0 200p

* Idle currents come from a transient, because a failed operating point would fall back to one silently.
.tran 10n 4u
.meas tran iin avg i(vsup) from=3u to=4u
.meas tran iq_ua param='(-iin-iload)*1e6'

* Each block's share is its current from VIN plus its current from the rail. The pass block's rail pin
* carries the load and every other block's rail current out, so its share is what stays inside it
* (bleed, replicas, ceiling, overshoot detector). The shares add up to iq_ua.
.meas tran bias_vin avg i(v.xdut.vam_bias) from=3u to=4u
.meas tran ea_vin avg i(v.xdut.vam_ea) from=3u to=4u
.meas tran cc_vin avg i(v.xdut.vam_cc) from=3u to=4u
.meas tran pass_vin avg i(v.xdut.vam_pass) from=3u to=4u
.meas tran wake_vin avg i(v.xdut.vam_wake) from=3u to=4u
.meas tran clamp_vin avg i(v.xdut.vam_clamp) from=3u to=4u
.meas tran cc_vout avg i(v.xdut.vamout_cc) from=3u to=4u
.meas tran div_vout avg i(v.xdut.vamout_div) from=3u to=4u
.meas tran pass_vout avg i(v.xdut.vamout_pass) from=3u to=4u
.meas tran wake_vout avg i(v.xdut.vamout_wake) from=3u to=4u
.meas tran clamp_vout avg i(v.xdut.vamout_clamp) from=3u to=4u
.meas tran cout_vout avg i(v.xdut.vamout_cout) from=3u to=4u
.meas tran ib_bias avg i(v.xdut.vamib_bias) from=3u to=4u
.meas tran ib_pass avg i(v.xdut.vamib_pass) from=3u to=4u

.meas tran iq_bias_ua param='bias_vin*1e6'
.meas tran iq_amplifier_ua param='ea_vin*1e6'
.meas tran iq_miller_ua param='(cc_vin+cc_vout)*1e6'
.meas tran iq_divider_ua param='div_vout*1e6'
.meas tran iq_pass_ua param='(pass_vin+pass_vout)*1e6'
.meas tran iq_wake_ua param='(wake_vin+wake_vout)*1e6'
.meas tran iq_clamp_ua param='(clamp_vin+clamp_vout)*1e6'
.meas tran iq_cout_ua param='cout_vout*1e6'
.meas tran amplifier_mirror_ua param='ib_bias*1e6'
.meas tran amplifier_sense_ua param='ib_pass*1e6'
.end
