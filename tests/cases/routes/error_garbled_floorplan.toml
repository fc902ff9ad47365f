# A floorplan file that is not TOML
expect = "error"
message = "is not TOML"
floorplan = """
cell = "case"
[[matched]
name = "mirror
"""
