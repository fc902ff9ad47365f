# A floorplan file written for another cell
expect = "error"
message = "is for cell other, not case"
floorplan = """
cell = "other"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
