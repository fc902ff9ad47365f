# Design review G2 in a nest: the group ring labelled VSS on its own met1, and the via between it and the
# VSS strap left out, so that it meets the outer ring and the strap only through the tap and the substrate.
# Both rings fail, since the check cannot tell which of the two VSS labels is the pin.
expect = "fail"
faults = ["group: on net", "outer: on net"]
floorplan = """
cell = "case"
sources = ["S", "S2"]

[[ring]]
name = "group"
kind = "ptap"
net = "VSS"
devices = ["G1:D1"]

[[ring]]
name = "outer"
kind = "ptap"
net = "VSS"
devices = ["G1:D1", "G2:D2"]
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
net = "VSS"

[[ring]]
name = "outer"
kind = "p"
around = ["group", "M2"]

[[strap]]
net = "VSS"
rings = ["group", "outer"]

[[change]]
do = "clear"
ring = "group"
layers = ["via"]
