# The first inner source column in x lands on a via group of one cut, the others on two
expect = "reject"
lines = ["source paths feeding 2 fingers: worst difference 1 via cut between S at x = 4.015 um and S at x = 6.595 um, where the counts must be equal"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "via_cuts"
column = 3
count = 1
