# NMOS mirror ABBA of two-finger units, w 2 by l 2 um: both devices centre on the row's axis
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
pattern = "ABBA"

[expect]
exit = 0
devices = 2
dummies = 4
units = { "G:DA" = 4, "G:DB" = 4 }
area = { "G:DA" = 16.0, "G:DB" = 16.0 }

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = 0.0
dy = 0.0
