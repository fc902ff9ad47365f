# The matched scene's GDS cut off after its first 300 bytes
expect = "error"
message = "cannot be read"
gds = "truncated"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
