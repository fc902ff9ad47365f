# Design review G2: met1 and li of the bottom side cut on both sides of the VSS label, so that the
# labelled piece reaches the rest of the ring only through its own contacts and the tap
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

[[change]]
do = "cut"
ring = "guard"
side = "bottom"
at = 0.3
width = 0.15
layers = ["met1", "li"]

[[change]]
do = "cut"
ring = "guard"
side = "bottom"
at = 0.7
width = 0.15
layers = ["met1", "li"]
