# No floorplan file where the command names one
expect = "error"
message = "no floorplan file"
floorplan_file = "missing"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
