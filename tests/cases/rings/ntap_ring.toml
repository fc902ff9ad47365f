# One PMOS in a closed, contacted n-tap ring in its n-well, labelled VDD
expect = "pass"
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "guard"
kind = "ntap"
net = "VDD"
devices = ["G1:D1"]
"""

[[transistor]]
name = "M1"
kind = "p"
at = [0, 0]
gate = "G1"
drain = "D1"
source = "S"

[[ring]]
name = "guard"
kind = "n"
around = ["M1"]
net = "VDD"
