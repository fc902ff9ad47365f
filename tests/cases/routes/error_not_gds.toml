# A text file where the command names a GDS file
expect = "error"
message = "is not a GDS file"
gds = "text"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
