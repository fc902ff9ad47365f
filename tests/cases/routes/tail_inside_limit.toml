# The DA tail 255 nm longer than the DB tail, both 260 nm wide: every DA path has 255/260 = 0.98 more squares of
# met1 than every DB path, just inside the limit
expect = "pass"
lines = ["drain paths feeding 2 fingers: worst difference 0.98 squares on met1 between DA at x = 2.725 um and DB at x = 5.305 um, within the 1 square limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "tail"
terminal = "DA"
longer = 0.255
