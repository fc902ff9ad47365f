# The ABBA mirror with a label DX where there is no met2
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
label = [{ layer = "met2", text = "DX", at = [-20000, -20000] }]

[expect]
exit = 2
error = "label DX at (-20000, -20000) lies on no met2"
