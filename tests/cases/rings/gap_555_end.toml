# Bottom side respaced with a gap of 555 nm next to its end corner, against the 550 nm ring contact pitch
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
do = "respace"
ring = "guard"
side = "bottom"
gap = 0.555
at = "end"
