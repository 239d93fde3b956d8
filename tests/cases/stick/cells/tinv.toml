# ---------------------------------------------------------------------------
# tinv.toml      inverter for the stick reader tests
# ---------------------------------------------------------------------------

cell  = "tinv"
ports = ["Y", "A", "VDD", "VSS"]

[device.MN0]
type = "n"
d = "Y"
g = "A"
s = "VSS"
w = 0.50
l = 0.13

[device.MP0]
type = "p"
d = "Y"
g = "A"
s = "VDD"
w = 0.70
l = 0.13
