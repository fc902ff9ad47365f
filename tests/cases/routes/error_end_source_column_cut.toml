# The left end source column's riser lands on no via, so A's end finger loses its source
expect = "error"
message = "um of G:DA has no source column reached from S, while 3 of its 4 fingers have one"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "drop_riser_via"
column = 1
