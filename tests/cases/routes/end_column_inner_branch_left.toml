# The left end source column wired like an inner one, the right one with its li piece: the two end paths differ
# by the piece's two mcons
expect = "reject"
lines = [
    "source paths feeding 1 finger: worst difference 2 mcon cuts between S at x = 1.435 um and S at x = 11.755 um, where the counts must be equal",
    "mirror: mean source drop worst difference",
]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "plain"
column = 1
