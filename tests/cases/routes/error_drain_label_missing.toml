# The DB label left off its tail
expect = "error"
message = "drain terminal DB of G:DB has no label"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "drop_label"
text = "DB"
