# ---------------------------------------------------------------------------
# bad_type.toml      size table with a device of unknown type
# ---------------------------------------------------------------------------

cell  = "bad_type"
ports = ["Y", "A", "VDD", "VSS"]

[device.MN0]
type = "nmos"
d = "Y"
g = "A"
s = "VSS"
w = 0.42
l = 0.13

[device.MP0]
type = "p"
d = "Y"
g = "A"
s = "VDD"
w = 0.64
l = 0.13
