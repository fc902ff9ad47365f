# Scratch sign-off of the block router's two-group case, which tests/test_assembly.py builds into build/assembly
# and extracts with resistance to compare with the route report
name = "assembly_two_groups"
kind = "analog"
kit = "sky130"

[library]
cells = ["assembly_two_groups"]
layout = "build/assembly/{cell}.gds"
schematic = "build/assembly/{cell}.spice"

[[cell]]
name = "assembly_two_groups"
parasitics = "rc"
