# A text file where the command names a GDS file
expect = "error"
message = "is not a GDS file"
gds = "text"
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "guard"
kind = "ptap"
net = "VSS"
devices = ["G1:D1"]
"""
