# The first inner source column's met2 branch as long as the others but 260 nm wide, not 320: its 2500 nm from
# the via group's centre to the trunk count 2500/260 - 2500/320 = 1.80 more squares, and the middle column's
# padded branch reads 0.004 squares under the straight one
expect = "reject"
lines = ["source paths feeding 2 fingers: worst difference 1.81 squares on met2 between S at x = 4.015 um and S at x = 6.595 um, over the 1 square limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "narrow"
column = 3
width = 0.26
