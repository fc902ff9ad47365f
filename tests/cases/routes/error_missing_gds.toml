# No GDS file where the command names one
expect = "error"
message = "no GDS file"
gds = "missing"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
