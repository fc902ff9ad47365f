# The first DB column has five licons and every other column six
expect = "reject"
lines = ["drain paths feeding 2 fingers: worst difference 1 licon cut between DA at x = 2.725 um and DB at x = 5.305 um, where the counts must be equal"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "licon_fewer"
column = 4
count = 1
