# Bottom side respaced with a gap of 545 nm next to its start corner, against the 550 nm ring contact pitch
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
gap = 0.545
at = "start"
