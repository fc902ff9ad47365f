# NMOS mirror of three devices, BBACAC, w 2 by l 2 um, with B the farthest off, to the left where A of CBCBAA is off to the right.
# In unit places B centres at 0.5, A at 3 and C at 4, with a unit 4.58 um long. A to B is -2.5 units (-11.45 um),
# A to C +1 unit (+4.58 um) and B to C +3.5 units, so the worst pair is B and C with dx = +16.03 um.
floorplan = """
cell = "nfet_mirror_bbacac"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB", "G:DC"]
"""

[layout]
generator = "mirror"
name = "nfet_mirror_bbacac"
device = "nfet_g5v0d10v5"
w = 2
l = 2
pattern = "BBACAC"

[expect]
exit = 1
devices = 3
dummies = 4
reference = "G:DA"
centroids = { "G:DB" = [-11.45, 0.0], "G:DC" = [4.58, 0.0] }

[[expect.set]]
name = "mirror"
pair = ["G:DB", "G:DC"]
dx = 16.03
dy = 0.0
