# The tap of the left side cut between two contacts, with li and met1 left whole
expect = "fail"
faults = ["guard: open"]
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
side = "left"
at = 0.5
width = 0.15
layers = ["tap"]
