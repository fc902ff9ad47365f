# The cascoded mirror with the first two units of its mirror row swapped, BACDDCBA under an ABCDDCBA cascode row.
# The column pitch is l + 0.29 = 4.29 um. Counting gates from the left, the two end dummies take places 0 and 1,
# and an isolating finger stands wherever the device changes (six of them), so the units' two gates centre
# at 2.5, 5.5, 8.5, 11.5, 13.5, 16.5, 19.5 and 22.5 column pitches. In the mirror row A is at units 1 and 7,
# (5.5 + 22.5) / 2 = 14, and B at units 0 and 6, (2.5 + 19.5) / 2 = 11, while C and D stay at 12.5.
# The worst pair is A and B with dx = (11 - 14) * 4.29 = -12.87 um. The cascode row is untouched.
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
mirror_rows = ["BACDDCBA"]

[expect]
exit = 1
devices = 8
dummies = 20
reference = "G:DA"
centroids = { "G:DB" = [-12.87, 0.0], "G:DC" = [-6.435, 0.0], "G:DD" = [-6.435, 0.0] }

[[expect.set]]
name = "mirror row"
pair = ["G:DA", "G:DB"]
dx = -12.87
dy = 0.0

[[expect.set]]
name = "cascode row"
pair = ["GC:DA", "GC:DB"]
dx = 0.0
dy = 0.0
