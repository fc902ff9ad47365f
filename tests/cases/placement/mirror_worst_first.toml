# NMOS mirror of three devices, BBCACA, w 2 by l 2 um, whose worst pair is the first of the set.
# In unit places B centres at 0.5, C at 3 and A at 4, with a unit 4.58 um long. A to B is -3.5 units (-16.03 um),
# A to C -1 unit (-4.58 um) and B to C +2.5 units (+11.45 um), so the worst pair is A and B, dx = -16.03 um.
floorplan = """
cell = "nfet_mirror_bbcaca"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB", "G:DC"]
"""

[layout]
generator = "mirror"
name = "nfet_mirror_bbcaca"
device = "nfet_g5v0d10v5"
w = 2
l = 2
pattern = "BBCACA"

[expect]
exit = 1
devices = 3
dummies = 4
reference = "G:DA"
centroids = { "G:DB" = [-16.03, 0.0], "G:DC" = [-4.58, 0.0] }

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = -16.03
dy = 0.0
