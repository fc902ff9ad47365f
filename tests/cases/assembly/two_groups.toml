# Two library groups placed apart and joined: an NMOS mirror and a PMOS pair 0.7 um apart, the least that hvi.5
# allows, with the pair mirrored about the y axis. X and Y join the groups, and VSS and VDD tie each ring to its
# group's sources.
cell = "assembly_two_groups"

[[place]]
name = "mirror"
cell = "nfet_mirror_abba"
x = 0
y = 0

[[place]]
name = "pair"
cell = "pfet_pair_ababbaba"
x = 30.4
y = 0
orientation = "MY"

[[net]]
name = "VSS"
terminals = ["mirror/S", "mirror/B"]

[[net]]
name = "VDD"
terminals = ["pair/S", "pair/B"]

[[net]]
name = "X"
terminals = ["mirror/DA", "pair/DA"]

[[net]]
name = "Y"
terminals = ["mirror/G", "pair/GA"]
