* highest and lowest VOUT from 0.5 us to 5 us after READY rises
* SINCE counts microseconds from READY's rise (1 uA into 1 pF). Outside the window the probes read 0 and 9 V,
* so a run in which READY never rises fails both rows.
BSINCE 0 SINCE I='v(ready) > vdd/2 ? 1u : 0'
CSINCE SINCE 0 1p
RSINCE SINCE 0 1T
BLIGHTHIGH LIGHTHIGH 0 V='v(since) > 0.5 && v(since) < 5 ? v(vout) : 0'
BLIGHTLOW LIGHTLOW 0 V='v(since) > 0.5 && v(since) < 5 ? v(vout) : 9'
.meas tran light_high max v(lighthigh)
.meas tran light_low min v(lightlow)
