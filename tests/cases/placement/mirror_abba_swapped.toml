# The ABBA mirror with its first two units swapped, drawn as BABA.
# A's units stand at unit places 1 and 3 and B's at 0 and 2, so B's centroid lies one unit pitch left of A's.
# A unit of two fingers at l = 2 um spans two gates and two contacted columns, 2 * (2 + 0.29) = 4.58 um,
# so dx = -4.58 um.
floorplan = """
cell = "nfet_mirror_abba"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[layout]
generator = "mirror"
name = "nfet_mirror_abba"
device = "nfet_g5v0d10v5"
w = 2
l = 2
pattern = "BABA"

[expect]
exit = 1
devices = 2
dummies = 4

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = -4.58
dy = 0.0
