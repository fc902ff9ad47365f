# A floorplan file with a matched set and no ring
expect = "error"
message = "names no ring"
floorplan = """
cell = "case"
sources = ["S", "S2"]

[[matched]]
name = "pair"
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
