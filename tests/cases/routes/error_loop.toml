# A met1 bar across the risers of two inner source columns: S reaches them through the trunk and through the bar
expect = "error"
message = "the conductors reached from S form a loop"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "bridge"
columns = [3, 5]
