# annexrail_pass needs a ground

The plan gives annexrail_pass the ports VIN G VOUT PASS_EN PRESET IB. The preset clamp pulls G down through a PMOS
follower, and that current has to go to ground. Sending it into VOUT fails at ss_cold, where the ceiling (about
0.7 V) lies below the rail, and the follower's enable switch also needs a substrate tie. The cell therefore has a
VSS port: VIN VSS G VOUT PASS_EN PRESET IB.

The PRESET port went later, when the clamp's enable moved to PASS_EN (see the note on the overshoot recovery); the
ports are now VIN VSS G VOUT PASS_EN IB.
