# Every riser lands on a via group of two cuts but that of the last inner source column in x, which has one
expect = "reject"
lines = ["source paths feeding 2 fingers: worst difference 1 via cut between S at x = 4.015 um and S at x = 9.175 um, where the counts must be equal"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "via_cuts"
column = 7
count = 1
