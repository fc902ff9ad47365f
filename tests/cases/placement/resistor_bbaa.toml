# Resistor pair BBAA, w 1.41 by l 10 um: the order of resistor_aabb turned round, so B lies two unit pitches
# left of A, dx = -3.24 um
floorplan = """
cell = "res_array_bbaa"

[[matched]]
name = "pair"
devices = ["MA-PA", "MB-PB"]
"""

[layout]
generator = "resistor_array"
name = "res_array_bbaa"
w = 1.41
l = 10
pattern = "BBAA"

[expect]
exit = 1
devices = 2
dummies = 2

[[expect.set]]
name = "pair"
pair = ["MA-PA", "MB-PB"]
dx = -3.24
dy = 0.0
