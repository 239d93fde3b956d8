# ---------------------------------------------------------------------------
# stacks_data.toml      a PMOS stack on N1 gated by data only
# ---------------------------------------------------------------------------

cell  = "stacks_data"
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

# stacks
[device.MNW0]
type = "n"
d = "N0"
g = "X1"
s = "A0"
w = 0.30
l = 0.13

[device.MNA0]
type = "n"
d = "A0"
g = "EN"
s = "B0"
w = 0.30
l = 0.13

[device.MNV0]
type = "n"
d = "B0"
g = "PL"
s = "VSS"
w = 0.30
l = 0.13

[device.MPW1]
type = "p"
d = "N1"
g = "X1B"
s = "C1"
w = 0.30
l = 0.13

[device.MPV1]
type = "p"
d = "VDD"
g = "X1"
s = "C1"
w = 0.30
l = 0.13
