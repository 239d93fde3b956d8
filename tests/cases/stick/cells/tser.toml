# ---------------------------------------------------------------------------
# tser.toml      two-input NAND for the gate-crossing tests
# ---------------------------------------------------------------------------

cell  = "tser"
ports = ["Y", "A", "B", "VDD", "VSS"]

[device.MNA]
type = "n"
d = "Y"
g = "A"
s = "S0"
w = 0.50
l = 0.13

[device.MNB]
type = "n"
d = "S0"
g = "B"
s = "VSS"
w = 0.84
l = 0.13

[device.MPA]
type = "p"
d = "Y"
g = "A"
s = "VDD"
w = 0.50
l = 0.13

[device.MPB]
type = "p"
d = "Y"
g = "B"
s = "VDD"
w = 0.50
l = 0.13
