# An ABBA mirror, w 2 l 1, two fingers a unit, wired so that its paths match and its end source columns have
# twice an inner column's resistance through an li piece in their risers. The middle source column and the DB
# columns reach their trunks through padded branches, whose jogs land on the 5 nm grid. The run across a trunk
# counts over the trunk's length, so the DB paths, on the shorter trunk, read 0.006 squares of met2 over the DA paths.
expect = "pass"
lines = [
    "source paths feeding 1 finger: worst difference 0.00 squares on li between S at x = 1.435 um and S at x = 11.755 um, within the 1 square limit",
    "source paths feeding 2 fingers: worst difference 0.00 squares on met2 between S at x = 4.015 um and S at x = 6.595 um, within the 1 square limit",
    "drain paths feeding 2 fingers: worst difference 0.01 squares on met2 between DA at x = 2.725 um and DB at x = 5.305 um, within the 1 square limit",
    "mirror: mean source drop worst difference 0.001 % between G:DA and G:DB, within the 1 % limit",
]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""
