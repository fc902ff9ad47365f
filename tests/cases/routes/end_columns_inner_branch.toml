# Both end source columns wired like inner ones, without the li piece (design review G4). Their paths match, but
# A's end fingers see about half the drop of its inner ones. With 41.336 ohm on an inner path and 42.344 ohm on an
# end path, A's mean drop is (42.344 + 2 * 41.336) / 2 = 62.508 ohm and B's 2 * 41.336 = 82.672 ohm, 32.26 % more
expect = "reject"
lines = [
    "source paths feeding 1 finger: worst difference 0.00 squares on li between S at x = 1.435 um and S at x = 11.755 um, within the 1 square limit",
    "source paths feeding 2 fingers: worst difference 0.00 squares on met2 between S at x = 4.015 um and S at x = 6.595 um, within the 1 square limit",
    "mirror: mean source drop worst difference 32.258 % between G:DA and G:DB, over the 1 % limit",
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

[[change]]
do = "plain"
column = 9
