# The floorplan and the command ask for nfet_mirror_abab, and the GDS holds only nfet_mirror_abba
floorplan = """
cell = "nfet_mirror_abab"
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

[faults]
cell = "nfet_mirror_abab"

[expect]
exit = 2
error = "has no cell nfet_mirror_abab"
