# A p-tap ring drawn where the floorplan asks for an n-tap ring
expect = "fail"
faults = ["guard: missing"]
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "guard"
kind = "ntap"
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

[[ring]]
name = "guard"
kind = "p"
around = ["M1"]
net = "VSS"

