# NMOS mirror of three devices, CBCBAA, w 2 by l 2 um, with A the farthest off.
# In unit places C centres at (0 + 2) / 2 = 1, B at (1 + 3) / 2 = 2 and A at (4 + 5) / 2 = 4.5, and a unit is
# 2 * (2 + 0.29) = 4.58 um long. From A, B lies at -2.5 units (-11.45 um) and C at -3.5 units (-16.03 um),
# and B to C is -4.58 um, so the worst pair is A and C with dx = -16.03 um, the middle pair of the set.
floorplan = """
cell = "nfet_mirror_cbcbaa"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB", "G:DC"]
"""

[layout]
generator = "mirror"
name = "nfet_mirror_cbcbaa"
device = "nfet_g5v0d10v5"
w = 2
l = 2
pattern = "CBCBAA"

[expect]
exit = 1
devices = 3
dummies = 4
reference = "G:DA"
centroids = { "G:DB" = [-11.45, 0.0], "G:DC" = [-16.03, 0.0] }

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DC"]
dx = -16.03
dy = 0.0
