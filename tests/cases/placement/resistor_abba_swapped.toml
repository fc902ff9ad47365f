# The ABBA resistor pair with its first two units swapped, drawn as BABA.
# Units stand one body width and one poly space apart, 1.41 + 0.21 = 1.62 um. A's units are at places 1 and 3
# and B's at 0 and 2, so B's centroid lies one unit pitch left of A's: dx = -1.62 um.
floorplan = """
cell = "res_array_abba"

[[matched]]
name = "pair"
devices = ["MA-PA", "MB-PB"]
"""

[layout]
generator = "resistor_array"
name = "res_array_abba"
w = 1.41
l = 10
pattern = "BABA"

[expect]
exit = 1
devices = 2
dummies = 2

[[expect.set]]
name = "pair"
pair = ["MA-PA", "MB-PB"]
dx = -1.62
dy = 0.0
