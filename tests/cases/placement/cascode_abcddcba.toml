# PMOS cascoded mirror ABCDDCBA, w 2 by l 4 um: each row is centred on its own
floorplan = """
cell = "pfet_cascode_mirror_abcddcba"
sources = ["S"]

[[matched]]
name = "mirror row"
devices = ["G:DA", "G:DB", "G:DC", "G:DD"]

[[matched]]
name = "cascode row"
devices = ["GC:DA", "GC:DB", "GC:DC", "GC:DD"]
"""

[layout]
generator = "mirror"
name = "pfet_cascode_mirror_abcddcba"
device = "pfet_g5v0d10v5"
w = 2
l = 4
pattern = "ABCDDCBA"
cascode = true

[expect]
exit = 0
devices = 8
# Two end dummies at each end and six isolating fingers, in each of the two rows
dummies = 20
units = { "G:DA" = 4, "G:DD" = 4, "GC:DA" = 4, "GC:DD" = 4 }

[[expect.set]]
name = "mirror row"
pair = ["G:DA", "G:DB"]
dx = 0.0
dy = 0.0

[[expect.set]]
name = "cascode row"
pair = ["GC:DA", "GC:DB"]
dx = 0.0
dy = 0.0
