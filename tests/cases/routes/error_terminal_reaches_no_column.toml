# The DA tail's via group left out, so the DA label sits on a tail that reaches nothing
expect = "error"
message = "terminal DA reaches no diffusion column"
floorplan = """
cell = "case"
sources = ["S"]

[[matched]]
name = "mirror"
devices = ["G:DA", "G:DB"]
"""

[[change]]
do = "drop_tail_via"
terminal = "DA"
