# No ring drawn around a transistor whose floorplan names one
expect = "fail"
faults = ["guard: missing"]
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "guard"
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

