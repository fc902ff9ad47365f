# Resistor pair AABB, w 1.41 by l 10 um: A at unit places 0 and 1, B at 2 and 3, so B lies two unit pitches
# of 1.41 + 0.21 = 1.62 um right of A, dx = +3.24 um
floorplan = """
cell = "res_array_aabb"

[[matched]]
name = "pair"
devices = ["MA-PA", "MB-PB"]
"""

[layout]
generator = "resistor_array"
name = "res_array_aabb"
w = 1.41
l = 10
pattern = "AABB"

[expect]
exit = 1
devices = 2
dummies = 2

[[expect.set]]
name = "pair"
pair = ["MA-PA", "MB-PB"]
dx = 3.24
dy = 0.0
