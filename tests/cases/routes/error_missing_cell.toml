# A GDS file without the cell that the command names
expect = "error"
message = "has no cell absent"
check_cell = "absent"
floorplan = """
cell = "absent"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
