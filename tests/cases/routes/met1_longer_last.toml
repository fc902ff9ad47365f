# The last inner source column's via group sits 265 nm farther out: 1.02 more squares of met1 on the last path in x
expect = "reject"
lines = ["source paths feeding 2 fingers: worst difference 1.02 squares on met1 between S at x = 4.015 um and S at x = 9.175 um, over the 1 square limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "via_further"
column = 7
by = 0.265
