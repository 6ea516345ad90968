* Known-answer case for the constant-load figures: the rail sits at 1.2 V and has dips of {dfirst} and {dlast} at
* 22 and 35 us, and a dip of {dbefore} at 15 us, before the window of the last 20 us; the supply draws the load
* of {iload} and 43 uA, and {iboost} more from 30 us on
.param tstop=40u
.param iload=1m
.param dfirst=0
.param dlast=0
.param dbefore=0
.param iboost=0

VOUT VOUT 0 pwl(0 1.2 14.9u 1.2 15u {1.2+dbefore} 15.1u 1.2 21.9u 1.2 22u {1.2+dfirst} 22.1u 1.2 34.9u 1.2
+ 35u {1.2+dlast} 35.1u 1.2 40u 1.2)
RVOUT VOUT 0 1k

VSUP SUP 0 1.8
ISUP SUP 0 pwl(0 {iload+43u} 29.999u {iload+43u} 30u {iload+43u+iboost} 40u {iload+43u+iboost})

.save v(vout) i(vsup)
.tran 10n {tstop}
.include ../../benches/include/steady_measures.spice
.end
