# Two rings of one kind around the same transistor with one loop drawn: neither can have it
expect = "fail"
faults = ["first: missing", "second: missing"]
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "first"
kind = "ptap"
net = "VSS"
devices = ["G1:D1"]

[[ring]]
name = "second"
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

