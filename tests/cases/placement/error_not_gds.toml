# A text file in place of the GDS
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
gds = "garbled"

[expect]
exit = 2
error = "is not a GDS file"
