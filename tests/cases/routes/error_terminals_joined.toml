# A second DA label on the source tail, so that DA and S name one net
expect = "error"
message = "terminals S and DA are joined"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "extra_label"
text = "DA"
metal = "met1"
on = "S"
