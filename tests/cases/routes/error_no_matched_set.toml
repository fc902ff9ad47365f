# A floorplan file with a ring and no matched set
expect = "error"
message = "names no matched set"
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "guard"
kind = "ptap"
net = "B"
devices = ["G:DA", "G:DB"]
"""
