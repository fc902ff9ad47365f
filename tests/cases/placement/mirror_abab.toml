# NMOS mirror ABAB, w 2 by l 2 um: an interleave that cannot be symmetric.
# B's units stand one unit place right of A's, and a unit of two fingers at l = 2 um is
# 2 * (2 + 0.29) = 4.58 um long, so dx = +4.58 um and dy = 0.
floorplan = """
cell = "nfet_mirror_abab"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[layout]
generator = "mirror"
name = "nfet_mirror_abab"
device = "nfet_g5v0d10v5"
w = 2
l = 2
pattern = "ABAB"

[expect]
exit = 1
devices = 2
dummies = 4
units = { "G:DA" = 4, "G:DB" = 4 }

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = 4.58
dy = 0.0
