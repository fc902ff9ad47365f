# The ABBA mirror with a met2 piece labelled DX outside its ring, reaching no device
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
label = [{ layer = "met2", text = "DX", box = [-20000, -20000, -19000, -19700] }]

[expect]
exit = 2
error = "terminal DX reaches no device"
