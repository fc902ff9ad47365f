# The nested rings with the outer ring first in the floorplan file
expect = "pass"
floorplan = """
cell = "case"
sources = ["S", "S2"]

[[ring]]
name = "outer"
kind = "ptap"
net = "VSS"
devices = ["G1:D1", "G2:D2"]

[[ring]]
name = "group"
kind = "ptap"
net = "VSS"
devices = ["G1:D1"]
"""

[[transistor]]
name = "M1"
kind = "n"
at = [0, 0]
gate = "G1"
drain = "D1"
source = "S"

[[transistor]]
name = "M2"
kind = "n"
at = [8, 0]
gate = "G2"
drain = "D2"
source = "S2"

[[ring]]
name = "group"
kind = "p"
around = ["M1"]

[[ring]]
name = "outer"
kind = "p"
around = ["group", "M2"]

[[strap]]
net = "VSS"
rings = ["group", "outer"]

