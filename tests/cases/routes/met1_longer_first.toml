# The first inner source column's via group sits 265 nm farther out, so its 260 nm riser gains 265/260 = 1.02
# squares of met1 and its 320 nm branch loses 265/320 = 0.83 squares of met2
expect = "reject"
lines = ["source paths feeding 2 fingers: worst difference 1.02 squares on met1 between S at x = 4.015 um and S at x = 6.595 um, over the 1 square limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "via_further"
column = 3
by = 0.265
