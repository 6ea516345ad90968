# Rows for the tests of doc/results.py
include = ["signoff/common/annexrail_circuit.toml"]

[[spec]]
name = "peak"
figure = "release.vrel_peak"
max = 1.26
unit = "V"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "level"
figure = "dc_noload.vout_low"
min = 1.176
max = 1.224
unit = "V"

[[spec]]
name = "current"
figure = "retention.istby_ua"
max = 1.0
unit = "uA"
stretch = true

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"
