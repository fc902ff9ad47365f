# An NMOS mirror ABBA of two devices of w 2 by l 30 um, over the model's 20 um, so each finger is two 15 um gates
# in series through an uncontacted node. A unit is two such fingers with its drain in the middle and a source
# column at each edge, and the row ends in a dummy gate on the bulk at each end. Every device is then eight gates,
# 8 * 2 * 15 = 240 um2, and the row is symmetric about its middle.
floorplan = """
cell = "nfet_stack_abba"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[layout]
generator = "rows"
name = "nfet_stack_abba"
w = 2
l = 15
islands = ["S B S G - G DA G - G S G - G DB G - G S G - G DB G - G S G - G DA G - G S B S"]

[expect]
exit = 0
devices = 2
dummies = 2
units = { "G:DA" = 8, "G:DB" = 8 }
area = { "G:DA" = 240.0, "G:DB" = 240.0 }

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = 0.0
dy = 0.0
