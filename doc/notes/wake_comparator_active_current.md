# Wake comparator biased in ACTIVE

IB_WAKE was first switched with EA_EN, which stays high in ACTIVE. The stop comparator, its second stage and the
current-limit replica then drew about 40 uA for as long as the rail was regulated, and the iq bench read 104.2 uA at
tt against the 110 uA row.

The bias block now switches IB_WAKE with PRESET, which rises with EA_EN in PREP and falls at the end of WAKE. The
comparator is still biased one cycle before THIN_EN, as the design review asked, and sits idle in ACTIVE. The iq
bench reads 65.3 uA at tt. annexrail_bias gained a PRESET port for this.
