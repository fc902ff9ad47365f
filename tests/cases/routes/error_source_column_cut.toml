# The first inner source column's riser lands on no via, so one A finger and one B finger lose their source
expect = "error"
message = "has no source column reached from S, while 3 of its 4 fingers have one"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "drop_riser_via"
column = 3
