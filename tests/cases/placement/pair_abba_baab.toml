# NMOS pair ABBA/BAAB, w 2 by l 1 um: common centroid in both directions
floorplan = """
cell = "nfet_pair_abba_baab"
sources = ["S"]

[[matched]]
name = "pair"
devices = ["GA:DA", "GB:DB"]
"""

[layout]
generator = "pair"
name = "nfet_pair_abba_baab"
device = "nfet_g5v0d10v5"
w = 2
l = 1
pattern = "ABBA/BAAB"

[expect]
exit = 0
devices = 2
dummies = 8
units = { "GA:DA" = 8, "GB:DB" = 8 }
area = { "GA:DA" = 16.0, "GB:DB" = 16.0 }

[[expect.set]]
name = "pair"
pair = ["GA:DA", "GB:DB"]
dx = 0.0
dy = 0.0
