# ---------------------------------------------------------------------------
# no_width.toml      size table with a device lacking w
# ---------------------------------------------------------------------------

cell  = "no_width"
ports = ["Y", "A", "VDD", "VSS"]

[device.MN0]
type = "n"
d = "Y"
g = "A"
s = "VSS"
l = 0.13

[device.MP0]
type = "p"
d = "Y"
g = "A"
s = "VDD"
w = 0.64
l = 0.13
