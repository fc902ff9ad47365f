# The floorplan of nfet_mirror_bab given for nfet_mirror_abba
floorplan = """
cell = "nfet_mirror_bab"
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
exit = 2
error = "is for cell nfet_mirror_bab, not nfet_mirror_abba"
