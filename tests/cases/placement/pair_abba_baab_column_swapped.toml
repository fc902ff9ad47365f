# The ABBA/BAAB pair with the two units of its first column swapped, BBBA/AAAB, w 2 by l 1 um.
# A has one unit in the bottom row and three in the top, B three below and one above, and both centre at
# unit place 1.5 in x. The rows stand one row pitch apart: the 2 um diffusion, 0.2 um from each row's drain edge
# to the band between the rows, and the router's four stacks in that band (DA and DB of each row). Each stack is a
# via row, two levels and a trunk, four slots at a 0.46 um pitch, so the pitch is 2 + 2 * 0.2 + 16 * 0.46 = 9.76 um.
# In row pitches A centres at (0 + 3 * 1) / 4 = 0.75 and B at (3 * 0 + 1) / 4 = 0.25,
# so dy = (0.25 - 0.75) * 9.76 = -4.88 um and dx = 0: the offset is in y.
floorplan = """
cell = "nfet_pair_abba_baab"
sources = ["S"]

[[matched]]
name = "pair"
devices = ["GA:DA", "GB:DB"]
"""

[layout]
generator = "pair"
name = "nfet_pair_abba_baab"
device = "nfet_g5v0d10v5"
w = 2
l = 1
pattern = "BBBA/AAAB"

[expect]
exit = 1
devices = 2
dummies = 8

[[expect.set]]
name = "pair"
pair = ["GA:DA", "GB:DB"]
dx = 0.0
dy = -4.88
