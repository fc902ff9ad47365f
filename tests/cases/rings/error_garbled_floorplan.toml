# A floorplan file that is not TOML
expect = "error"
message = "is not TOML"
floorplan = """
cell = "case"
[[ring]
name = "guard
"""

[[transistor]]
name = "M1"
kind = "n"
at = [0, 0]
gate = "G1"
drain = "D1"
source = "S"

[[ring]]
name = "guard"
kind = "p"
around = ["M1"]
net = "VSS"

