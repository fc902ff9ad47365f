# No GDS file where the command names one
expect = "error"
message = "no GDS file"
gds = "missing"
floorplan = """
cell = "case"
sources = ["S"]

[[ring]]
name = "guard"
kind = "ptap"
net = "VSS"
devices = ["G1:D1"]
"""
