# An NMOS mirror of two devices of w 2 by l 30 um, each one stack of two 15 um gates whose middle node joins two
# diffusion islands through unlabelled met1. A's gates stand in the outer islands and B's in the inner ones, each
# pair mirrored about the middle, with a dummy gate on the bulk in each outer island.
floorplan = """
cell = "nfet_stack_split"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[layout]
generator = "rows"
name = "nfet_stack_split"
w = 2
l = 15
islands = ["S B S G mA", "S G mB", "mB G DB", "mA G DA B DA"]

[expect]
exit = 0
devices = 2
dummies = 2
units = { "G:DA" = 2, "G:DB" = 2 }
area = { "G:DA" = 60.0, "G:DB" = 60.0 }

[[expect.set]]
name = "mirror"
pair = ["G:DA", "G:DB"]
dx = 0.0
dy = 0.0
