# The DA tail 265 nm longer than the DB tail: 265/260 = 1.02 more squares of met1 on the DA paths, the first in x
expect = "reject"
lines = ["drain paths feeding 2 fingers: worst difference 1.02 squares on met1 between DA at x = 2.725 um and DB at x = 5.305 um, over the 1 square limit"]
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
longer = 0.265
