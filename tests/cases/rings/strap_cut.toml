# Design review G2, the block's own fault: the via between the VSS strap and the ring left out
expect = "fail"
faults = ["guard: on net"]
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

[[strap]]
net = "VSS"
rings = ["guard"]

[[change]]
do = "clear"
ring = "guard"
layers = ["via"]
