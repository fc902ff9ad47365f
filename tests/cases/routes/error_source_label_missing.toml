# The S label left off its tail
expect = "error"
message = "source S has no label"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "drop_label"
text = "S"
