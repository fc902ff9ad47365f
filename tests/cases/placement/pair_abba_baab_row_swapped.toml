# The ABBA/BAAB pair with the first two units of its bottom row swapped, BABA/BAAB, w 2 by l 1 um.
# A unit of two fingers at l = 1 um is 2 * (1 + 0.29) = 2.58 um long, and both rows use the same unit places.
# A: places 1 and 3 below and 1 and 2 above, (1 + 3 + 1 + 2) / 4 = 1.75.
# B: places 0 and 2 below and 0 and 3 above, (0 + 2 + 0 + 3) / 4 = 1.25.
# dx = (1.25 - 1.75) * 2.58 = -1.29 um. Each device has two units in each row, so dy = 0 and the offset is in x.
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
pattern = "BABA/BAAB"

[expect]
exit = 1
devices = 2
dummies = 8

[[expect.set]]
name = "pair"
pair = ["GA:DA", "GB:DB"]
dx = -1.29
dy = 0.0
