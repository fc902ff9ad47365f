# Every contact of the top side left out apart from the two corners
expect = "fail"
faults = ["guard: untapped"]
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

[[ring]]
name = "guard"
kind = "p"
around = ["M1"]
net = "VSS"

[[change]]
do = "strip"
ring = "guard"
side = "top"
