# The ABBA mirror's GDS cut off after its first 200 bytes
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

[faults]
gds = "truncated"

[expect]
exit = 2
error = "cannot be read"
