# Bottom side respaced with a gap of 550 nm next to its end corner, against the 550 nm ring contact pitch
expect = "pass"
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
do = "respace"
ring = "guard"
side = "bottom"
gap = 0.550
at = "end"
