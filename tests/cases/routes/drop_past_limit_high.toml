# Both end columns' li pieces 40 nm longer: A's mean source drop 1.02 % over B's, one grid step past the limit
expect = "reject"
lines = ["mirror: mean source drop worst difference 1.020 % between G:DB and G:DA, over the 1 % limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "li_piece"
longer = 0.04
