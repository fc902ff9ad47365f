# A second S label on the source trunk, so that S starts from two pieces of one net
expect = "error"
message = "terminal S has labels on several pieces of one net"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "extra_label"
text = "S"
metal = "met2"
on = "S"
