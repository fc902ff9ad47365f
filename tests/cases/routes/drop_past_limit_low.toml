# Both end columns' li pieces 40 nm shorter: B's mean source drop 1.03 % over A's, one grid step past the limit
expect = "reject"
lines = ["mirror: mean source drop worst difference 1.032 % between G:DA and G:DB, over the 1 % limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "li_piece"
longer = -0.04
