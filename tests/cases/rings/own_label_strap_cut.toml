# Design review G2 as found: the ring labelled VSS on its own met1, and the via to the VSS strap left out,
# so that the two VSS labels meet only through the tap and the substrate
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
net = "VSS"

[[strap]]
net = "VSS"
rings = ["guard"]

[[change]]
do = "clear"
ring = "guard"
layers = ["via"]
