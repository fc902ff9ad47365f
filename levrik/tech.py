"""SKY130 layers, grid and the rule values that the Levrik generators draw to.

Values are in nanometres. They come from the kit's KLayout deck and the DRC
section of Magic's sky130A technology file, and the rule's name follows each.
"""

GRID = 5

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "hvi": (75, 20),
    "urpm": (79, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

# Kit models of the drawn devices
NFET_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
RESISTOR_MODELS = {
    "res_xhigh_po": {
        350: "sky130_fd_pr__res_xhigh_po_0p35",
        690: "sky130_fd_pr__res_xhigh_po_0p69",
        1410: "sky130_fd_pr__res_xhigh_po_1p41",
        2850: "sky130_fd_pr__res_xhigh_po_2p85",
        5730: "sky130_fd_pr__res_xhigh_po_5p73",
    },
    "res_high_po": {
        350: "sky130_fd_pr__res_high_po_0p35",
        690: "sky130_fd_pr__res_high_po_0p69",
        1410: "sky130_fd_pr__res_high_po_1p41",
        2850: "sky130_fd_pr__res_high_po_2p85",
        5730: "sky130_fd_pr__res_high_po_5p73",
    },
}
# Implant marker of each poly resistor: URPM for 2 kohm/sq, RPM for 325 ohm/sq
RESISTOR_MARKERS = {"res_xhigh_po": "urpm", "res_high_po": "rpm"}

# 5 V transistors
MV_GATE_LENGTH_MIN = 500        # model lmin of the g5v0d10v5 devices
MV_GATE_LENGTH_MAX = 20000      # model lmax, where the last bin of the g5v0d10v5 devices ends
MV_WIDTH_MIN = 420              # model wmin
MV_DIFF_WIDTH = 290             # diff/tap.14
MV_DIFF_SPACE = 300             # diff/tap.15a
MV_DIFF_TO_TAP = 370            # diff/tap.17, MV n-diff to p-tap
MV_WELL_ENCLOSURE = 330         # nwell.5, MV p-diff and n-tap in nwell
MV_NDIFF_TO_WELL = 340          # diff/tap.10, MV n-diff to nwell
MV_WELL_SPACE = 2000            # nwell.8
HVI_SPACE = 700                 # hvi.2a, and hvi.5 from HVI to an n-well; shapes that touch merge
MV_WELL_DIFF_TO_PTAP = 760      # diff/tap.20 with .17 and .19, MV diffusion in an n-well to p-tap
PTAP_TO_WELL = 130              # diff/tap.11
DIFF_TAP_SPACE = 270            # diff/tap.3
HVI_ENCLOSURE = 185             # hvi.4, diff and tap in hvi
HVNTM_ENCLOSURE = 185           # hvntm.3
HVNTM_WIDTH = 700               # hvntm.1
HVNTM_SPACE = 700               # hvntm.2
GATE_EXTENSION = 130            # poly.8, poly past diff
SOURCE_DRAIN_LENGTH = 290       # poly.7 with licon.11, diff past gate where contacted
SERIES_GATE_SPACE = 210         # poly.2, gates of a series stack on one diffusion with no contact between them

# Poly
POLY_SPACE = 210                # poly.2
POLY_TO_TAP = 55                # poly.5

# Contacts
CONTACT = 170                   # licon.1, ct.1
LICON_SPACE = 170               # licon.2
LICON_TO_GATE = 55              # licon.11
LICON_DIFF_ENCLOSURE = 60       # licon.5c
LICON_TAP_ENCLOSURE = 120       # licon.7
LICON_POLY_ENCLOSURE = 50       # licon.8
LICON_POLY_ENCLOSURE_END = 80   # licon.8a
POLY_LICON_TO_DIFF = 235        # licon.9 with psdm.5a, the larger of licon.14 and it
NPC_ENCLOSURE = 100             # npc around a poly contact
NPC_WIDTH = 270                 # npc.1
MCON_SPACE = 190                # ct.2

# Implants
IMPLANT_ENCLOSURE = 125         # nsd.5a, psd.5a
IMPLANT_WIDTH = 380             # nsdm.2, psdm.2
IMPLANT_SPACE = 380             # nsdm.1, psdm.1

# Interconnect
LI_WIDTH = 170                  # li.1
LI_SPACE = 170                  # li.3
LI_ENCLOSURE_END = 80           # li.5
LI_AREA = 56100                 # li.6, in nm2
MET1_WIDTH = 140                # m1.1
MET1_SPACE = 140                # m1.2
MET1_ENCLOSURE = 30             # m1.4
MET1_ENCLOSURE_END = 60         # m1.5
MET1_AREA = 83000               # m1.6, in nm2
BUS_WIDTH = 300                 # our own width for source, drain and gate buses
VIA = 150                       # via.1a
VIA_SPACE = 170                 # via.2
VIA_ENCLOSURE = 55              # via.4a and m2.4, met1 and met2 around via
VIA_ENCLOSURE_END = 85          # via.5a and m2.5, on one of two adjacent sides
MET2_WIDTH = 140                # m2.1
MET2_SPACE = 140                # m2.2
MET2_AREA = 67600               # m2.6, in nm2
VIA2 = 200                      # via2.1a
VIA2_SPACE = 200                # via2.2
VIA2_MET2_ENCLOSURE = 40        # via2.4
VIA2_MET2_ENCLOSURE_END = 85    # via2.4a in Magic, via2.5 in the KLayout deck, on one of two adjacent sides
VIA2_MET3_ENCLOSURE = 65        # m3.4
MET3_WIDTH = 300                # m3.1
MET3_SPACE = 300                # m3.2, for met3 up to 3 um wide (m3.3cd)
MET3_AREA = 240000              # m3.6, in nm2
VIA3 = 200                      # via3.1
VIA3_SPACE = 200                # via3.2
VIA3_MET3_ENCLOSURE = 60        # via3.4
VIA3_MET3_ENCLOSURE_END = 90    # via3.5, on one of two adjacent sides
VIA3_MET4_ENCLOSURE = 65        # m4.3
MET4_WIDTH = 300                # m4.1
MET4_SPACE = 300                # m4.2, for met4 up to 3 um wide (m4.5ab)
MET4_AREA = 240000              # m4.4a, in nm2

# Group wiring, our own values
RISER_WIDTH = VIA + 2 * VIA_ENCLOSURE        # a met1 riser that can land a via
TRACK_WIDTH = VIA + 2 * VIA_ENCLOSURE_END    # a met2 track or met1 bus
# A riser ends one via enclosure past its via. A riser that ends at one track and a riser from the
# other side that ends at the next track need this pitch to stay a met1 space apart.
TRACK_PITCH = 2 * (VIA // 2 + VIA_ENCLOSURE_END) + MET1_SPACE

# Guard rings
# Ring contacts sit at the tightest mcon pitch from the middle of each side, so only the gap next to a
# corner contact grows. With the middle snapped to the grid it reaches 545 nm at most.
RING_CONTACT_PITCH = 550
# LU.2, LU.3: every diffusion lies within this of a tap contact's centre, measured along x or y as Magic grows it
LATCHUP_REACH = 15000

# Poly resistor
RESISTOR_LENGTH_MIN = 510             # P+ poly.1a in Magic, which reads each head as 80 nm into the marker
RESISTOR_HEAD_CONTACT_LENGTH = 2000   # licon.1c, the slot in each head
RESISTOR_HEAD_CONTACT_WIDTH = 190     # licon.1b
RESISTOR_HEAD_CONTACT_SPACE = 510     # licon.2c, slots side by side
RESISTOR_HEAD_CONTACTS = {350: 1, 690: 1, 1410: 2, 2850: 4, 5730: 8}   # rpm.1g to rpm.1k, slots in each head
RESISTOR_PSDM_ENCLOSURE = 110         # rpm.4
RESISTOR_NPC_ENCLOSURE = 95           # rpm.5
MARKER_ENCLOSURE_SIDE = 200           # rpm.3, for URPM as for RPM
MARKER_ENCLOSURE_END = 200            # rpm.3
RESISTOR_TO_DIFF = 480                # poly.9
RESISTOR_TO_MV_NDIFF = 585            # rpm.3 with rpm.9 and hvntm.3
MARKER_WIDTH = 1270                   # rpm.1a, urpm.1a

# Wiring resistance, from the ngspice extraction style of Magic's sky130A technology file
SHEET_RESISTANCE = {     # ohm per square
    "li": 12.8,          # resist allli
    "met1": 0.125,       # resist allm1
    "met2": 0.125,       # resist allm2
    "met3": 0.047,       # resist allm3
    "met4": 0.047,       # resist allm4
}
CONTACT_RESISTANCE = {   # ohm per cut
    "licon_n": 185.0,    # contact mvndc, licon on MV n-diffusion
    "licon_p": 585.0,    # contact mvpdc, licon on MV p-diffusion
    "mcon": 9.3,         # contact mcon
    "via": 4.5,          # contact m2c
    "via2": 3.41,        # contact m3c
    "via3": 3.41,        # contact via3
}
