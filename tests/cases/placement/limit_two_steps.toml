# The 1:2 mirror BAB, w 2 by l 2 um, with A's poly moved right by two 5 nm grid steps.
# All of A's gate area moves, so A's centroid moves 10 nm and B's stays: dx = -0.010 um, one step past the limit.
floorplan = """
cell = "nfet_mirror_bab"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[layout]
generator = "mirror"
name = "nfet_mirror_bab"
device = "nfet_g5v0d10v5"
w = 2
l = 2
pattern = "BAB"

[faults]
# A's unit is the middle one, and its two fingers and their bar are one poly shape across the row's axis
move = { layer = "poly", dx = 10 }

[expect]
exit = 1
devices = 2
dummies = 4

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = -0.010
dy = 0.0
