# A cell with nothing in it
floorplan = """
cell = "nfet_mirror_abba"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[layout]
generator = "empty"
name = "nfet_mirror_abba"

[expect]
exit = 2
error = "no device found in nfet_mirror_abba"
