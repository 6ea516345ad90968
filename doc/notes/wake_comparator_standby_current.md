# Standby current through the wake comparator's logic

The first stop comparator fed its output CO straight into an inverter. In standby IB_WAKE is off, CO floats to a
middle level and the inverter conducted, so the retention bench read 8.6 to 11.8 uA of standby current at tt instead
of about 3 uA.

The comparator's output now reaches the gate switches through a NOR with ENB (the inverse of THIN_EN). While
THIN_EN is low the NOR's series PMOS is off and its output is held low, so a floating CO draws nothing. The retention
bench read 2.78 uA at tt after the change. The amplifier's start kick later added about 2.2 uA (see the note
"Amplifier start-up pulled FB down during wake-up"), and the CI run of the sign-off configuration now reads 4.51 uA
at tt (retention bench, amplifier and divider extracted), against the 1 uA stretch row.
