# A floorplan that names a third mirror device, G:DC, which the ABBA mirror does not have
floorplan = """
cell = "nfet_mirror_abba"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB", "G:DC"]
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
error = "device G:DC of the floorplan has no unit in nfet_mirror_abba"
