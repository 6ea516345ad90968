* Known-answer case for the loop measurement: two transconductance stages with their own poles
.param gm1=1m
.param r1=100k
.param c1=1.59n
.param gm2=10m
.param r2=1k
.param c2=159p
.param rdiv=10k

* first stage inverts FB into node A
G1 A 0 DIVTOP 0 {gm1}
R1 A 0 {r1}
C1 A 0 {c1}

* second stage drives VOUT from A without inversion, so the loop is negative
G2 0 VOUT A 0 {gm2}
R2 VOUT 0 {r2}
C2 VOUT 0 {c2}

* the divider's input resistance loads the loop at the injection point
RDIV DIVTOP 0 {rdiv}

VINJ DIVTOP VOUT dc 0 ac 1
IINJ 0 DIVTOP dc 0 ac 0

.include ../../benches/include/loop_measures.spice
.end
