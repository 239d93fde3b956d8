# ---------------------------------------------------------------------------
# stacks_none.toml      DICE with no write stack
# ---------------------------------------------------------------------------

cell  = "stacks_none"
ports = ["Q", "CLK", "D", "VDD", "VSS"]

# DICE
[device.MPD0]
type = "p"
d = "N0"
g = "N3"
s = "VDD"
w = 0.30
l = 0.13

[device.MND0]
type = "n"
d = "N0"
g = "N1"
s = "VSS"
w = 0.30
l = 0.13

[device.MPD1]
type = "p"
d = "N1"
g = "N0"
s = "VDD"
w = 0.30
l = 0.13

[device.MND1]
type = "n"
d = "N1"
g = "N2"
s = "VSS"
w = 0.30
l = 0.13

[device.MPD2]
type = "p"
d = "N2"
g = "N1"
s = "VDD"
w = 0.30
l = 0.13

[device.MND2]
type = "n"
d = "N2"
g = "N3"
s = "VSS"
w = 0.30
l = 0.13

[device.MPD3]
type = "p"
d = "N3"
g = "N2"
s = "VDD"
w = 0.30
l = 0.13

[device.MND3]
type = "n"
d = "N3"
g = "N0"
s = "VSS"
w = 0.30
l = 0.13
