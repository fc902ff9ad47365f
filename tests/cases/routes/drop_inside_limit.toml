# Both end columns' li pieces 35 nm longer: A's mean source drop 0.89 % over B's, one grid step inside the limit
expect = "pass"
lines = ["mirror: mean source drop worst difference 0.892 % between G:DB and G:DA, within the 1 % limit"]
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "li_piece"
longer = 0.035
