# Resistor pair ABBA of res_xhigh_po units, w 1.41 by l 10 um, with a dummy unit at each end:
# the dummies are left out and both resistors centre on the array's axis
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
pattern = "ABBA"

[expect]
exit = 0
devices = 2
dummies = 2
units = { "MA-PA" = 2, "MB-PB" = 2 }
# Two bodies of 1.41 by 10 um each
area = { "MA-PA" = 28.2, "MB-PB" = 28.2 }

[[expect.set]]
name = "pair"
pair = ["MA-PA", "MB-PB"]
dx = 0.0
dy = 0.0
