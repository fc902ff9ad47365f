# The cascoded mirror with the first two units of its cascode row swapped, BACDDCBA over an ABCDDCBA mirror row.
# As for the mirror row swap, the cascode row's A centres at 14 column pitches and its B at 11, so the worst pair
# is GC:DA and GC:DB with dx = (11 - 14) * 4.29 = -12.87 um. The mirror row is untouched.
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
cascode_rows = ["BACDDCBA"]

[expect]
exit = 1
devices = 8
dummies = 20
reference = "GC:DA"
centroids = { "GC:DB" = [-12.87, 0.0], "GC:DC" = [-6.435, 0.0], "GC:DD" = [-6.435, 0.0] }

[[expect.set]]
name = "mirror row"
pair = ["G:DA", "G:DB"]
dx = 0.0
dy = 0.0

[[expect.set]]
name = "cascode row"
pair = ["GC:DA", "GC:DB"]
dx = -12.87
dy = 0.0
