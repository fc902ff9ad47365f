# The matched mirror with its outer columns, beyond the dummies, left without risers: nine paths that pass
expect = "pass"
paths = 9
lines = ["source paths feeding 2 fingers: worst difference 0.00 squares on met2 between S at x = 4.015 um and S at x = 6.595 um, within the 1 square limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[scene]
outer = false
