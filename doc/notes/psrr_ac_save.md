# PSRR deck ran no AC analysis

The first psrr deck measured `vdb(vout)` in a `.meas ac` line with no `.save`. In batch mode ngspice tried to add the
measured expression to its save list, could not parse it, and then saved nothing, so the AC analysis was skipped
("no data saved for A.C. Small signal analysis"). Saving the two nodes by name before `.ac` fixed it. The cout deck
got the same treatment and measures the magnitude of the probe current in a control block.
