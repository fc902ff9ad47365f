Block assembly
==============

A block is built from group cells, each in its own guard ring, placed by the
block's floorplan file and joined by block routes on met3 and met4.
``levrik/assembly.py`` does both for any block. It reads the group cells from
their GDS, places them in a new top cell, refuses a placement that breaks the
spacing between two groups, and then joins each net's terminals on fixed tracks
over the groups, with a via stack down to each terminal. The plan behind it is
in the architecture plan (Bias block, Layout). The groups themselves are
described in the design note "Matched groups".

Floorplan entries
-----------------

A block's floorplan file is the one the ring and placement checks read, with
two more kinds of entry. Each ``[[place]]`` entry places one group cell, and
each ``[[net]]`` entry names the terminals that one block net joins. This is
the two-group case of the tests, ``tests/cases/assembly/two_groups.toml``,
shortened:

.. code-block:: toml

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
   name = "X"
   terminals = ["mirror/DA", "pair/DA"]

============  ===============================================================
Key           Meaning
============  ===============================================================
name          the placed group's name, a SPICE name
cell          the group cell, read from ``CELL.gds`` in the GDS folder
x, y          the lower left corner of the placed outline in um, on the 5 nm
              grid, after the orientation
orientation   R0 (the default), R90, R180 or R270 counterclockwise, MX
              mirrored about the x axis or MY about the y axis
============  ===============================================================

A ``[[net]]`` entry has a ``name``, which becomes the net's label in the top
cell, and ``terminals``, a list of ``GROUP/TERMINAL``. A terminal is a port
label of the group cell. The reader refuses an unknown key, a missing key, an
orientation other than these six, a name that is not a SPICE name, a position
off the grid, a placed group or net named twice, a terminal written otherwise
or named twice in one net, and entries that are not a list of tables. The group cells' own floorplan files
read as before, with no placed group and no net.

Placing groups
--------------

``place(floorplan, gds_folder)`` returns an ``Assembly`` whose top cell, named
by the floorplan's ``cell``, holds one instance of each group cell. The outline
of a group is the box round everything it draws, which is its ring, or for a
PMOS group the n-well round its ring, the same figure as the area in the group
table. We place by the outline's corner so that a floorplan written by hand
need not know where a cell's origin lies.

Two groups may not overlap, and the layers that reach a group's outline must
keep the kit's spacing from those of every other group. The rule values are in
``levrik/tech.py`` with their names, from the kit's KLayout deck and Magic's
sky130A tech file.

=========================================  ========  ==============  =======
Layers of two groups                       Least um  Rule            Merge
=========================================  ========  ==============  =======
n-well to n-well                           2.0       nwell.8         no
HVI to HVI                                 0.7       hvi.2a          yes
HVI to n-well                              0.7       hvi.5           yes
diffusion in an n-well to p-tap            0.76      diff/tap.20     no
p-tap to n-well                            0.13      diff/tap.11     no
n-diffusion to n-well                      0.34      diff/tap.9      no
diffusion or tap to diffusion or tap       0.27      diff/tap.3      no
n-implant to n-implant, p to p             0.38      nsdm.1, psdm.1  yes
RPM or URPM to n-diffusion                 0.585     rpm.3, rpm.9    no
li, met1, met2                             0.17,     li.3, m1.2,     no
                                           0.14      m2.2
=========================================  ========  ==============  =======

Shapes of a rule marked "merge" that touch or overlap join and pass, as Magic's
``touching_ok`` lets them. Two wells never merge, because a well shared by two
groups would join their rings through the well, which the ring check does not
accept. ``faults()`` lists every overlap and every broken rule with the two
groups, the distance and the rule, and ``place`` refuses a floorplan with any.

For our groups this comes to 0.7 um between any two groups and 2.0 um between
two PMOS groups. We checked the table against signoff's DRC on thirteen scratch
cells of two library groups each, which we made while writing this note and did
not commit. Signoff found a violation in exactly the eight cells that
``faults()`` refused, each under a rule that ``faults()`` named: NMOS beside
PMOS at 0.695 um (hvi.2a) and touching (diff/tap.20), two NMOS groups touching
(psdm.1) and at 0.695 um (hvi.2a), an NMOS group beside a resistor array and
two arrays touching (psdm.1), two PMOS groups at 1.995 um (nwell.8), and a PMOS
group beside a resistor array at 0.695 um (hvi.2a). NMOS beside PMOS, two NMOS
groups and a PMOS group beside an array at 0.7 um, two PMOS groups at 2.0 um,
and the library's two banks at 0.7 um passed both ``faults()`` and signoff.

Block routes
------------

``route(assembly, nets)`` draws the routes of a list of ``Net`` into the top
cell and returns the router, whose ``report()`` gives the route report. The
routes run on fixed tracks over the groups, which draw nothing above met2.

======  ==========  =====  =====  ============================
Layer   Direction   Wire   Pitch  Tracks at
======  ==========  =====  =====  ============================
met3    horizontal  0.4    0.7    y a multiple of 0.7 um
met4    vertical    0.4    0.7    x a multiple of 0.7 um
======  ==========  =====  =====  ============================

A wire of 0.4 um is a 0.2 um via2 or via3 cut with 0.1 um round it, which meets
every enclosure of both cuts in either direction, and the pitch is that wire
and the 0.3 um space of m3.2 and m4.2. Any route on the tracks is therefore a
space from every other, and a via3 where a route turns needs nothing more.

Each terminal first gets a via stack, which we call its landing. The router
finds the metal of the terminal's net inside the group, from the port label
through li, met1 and met2, and takes the nearest point to the label where a
stack fits, in this order of preference.

===================================  =========================================
Where                                Stack
===================================  =========================================
on the net's met2                    via2, with the met2 round it by 0.04 and
                                     0.085 um (via2.4, via2.4a)
on the net's met1                    via1 and a 0.37 um met2 pad, then via2,
                                     the pad 0.14 um clear of all met2
over the edge of the net's met1      the same with a 0.32 um met1 pad, clear
                                     of every other piece of met1 and leaving
                                     no notch in its own
===================================  =========================================

The mirrors and pairs label their gate and bulk ports on met2, and their
drains and sources on met1 tails over met2 trunks, so those land on the trunk.
The banks label every port on its met2 track. The resistor arrays label their
ports on met1, and a head's met1 is 0.23 um wide, too narrow for a via1, so
those land with a met1 pad. A ring's B pad on met2 is too small for a via2, so
B lands on the ring's met1 through a via1.

From the via2 a short met3 jog runs along the landing's own y to the nearest
met4 column on either side, and a met4 stub runs from there to the nearest row
above or below. The jog lies off the rows, so the met3 round it, its zone, is
kept from every other route and every other landing's zone. A landing also
keeps its columns from the landings of other nets within 5 um in y, so that
landings stacked at one x, such as a bank's terminals, spread along their tracks.
Terminals with the least room land first.

A net then grows as a tree. From the first terminal's stubs, the router finds
the cheapest free path on the tracks to the next terminal's stubs, met3 along
rows, met4 along columns, and a via3 where it turns, which costs as much as two
pitches of track. The path joins the tree, and so on for every terminal. Nets
with more terminals, and then wider ones, route first. Each landing's stubs and
the next node beyond them on its columns stay the net's own until the net is
routed, so that no earlier route closes a landing in. Every piece of met3 and
met4 is at least 0.6 um long, for the 0.24 um2 of m3.6 and m4.4a. Each net's
name is labelled on met3 over its first terminal's via2, so that a block
labelled this way has its nets as ports for LVS.

``Assembly.netlist(nets, spice_folder)`` writes the block as its placed groups,
each group's subcircuit followed by the block's, whose ports are the nets. A
group port that no net names gets a net of its own, ``GROUP_PORT``. This is the
schematic that LVS compares the two-group case with.

``python -m levrik.assembly FLOORPLAN --gds build/gds --spice build/spice --to
build/assembly`` places and routes a floorplan file and writes ``CELL.gds``,
``CELL.spice`` and the route report ``CELL_routes.csv``.

Route report
------------

The report has a ``landing`` row for each terminal and a ``net`` row for each
net.

=========  ===================================================================
Column     Landing row / net row
=========  ===================================================================
net        the net
terminal   GROUP/TERMINAL / the two terminals between which the net's
           resistance is greatest
x_um,      the via2 centre / empty
y_um
met3_um    the jog / all met3
met4_um    the stubs / all met4
via1,      the cuts of each kind
via2,
via3
ohm        empty / the greatest resistance between two terminals
=========  ===================================================================

Lengths run along the middle of each wire from cut centre to cut centre, the
way Magic's resistance extraction joins a wire to a cut. The resistance comes
from the sheet and cut resistances of Magic's sky130A tech file, 0.047 ohm/sq
for met3 and met4 (``resist allm3``, ``allm4``), 3.41 ohm a via2 or via3
(``contact m3c``, ``via3``) and 4.5 ohm a via1 (``contact m2c``). The router
solves the net's network of wires and cuts for the resistance between every two
of its terminals, from below one terminal's lowest cut to below the other's,
and reports the greatest. For a net of one terminal it gives the cuts up to the
label. The stacks draw only pads on met1 and met2, so the report has no met1 or
met2 length. These are the net rows of the two-group case:

.. code-block:: text

   record,net,terminal,x_um,y_um,met3_um,met4_um,via1,via2,via3,ohm
   net,VSS,mirror/S to mirror/B,,,0.785,0.945,1,2,2,18.34
   net,VDD,pair/S to pair/B,,,0.485,0.945,1,2,2,18.31
   net,X,mirror/DA to pair/DA,,,29.705,1.815,0,2,4,24.16
   net,Y,mirror/G to pair/GA,,,29.400,3.595,0,2,4,24.34

The cuts carry most of each figure. Net X has 29.7 um of met3 and 1.8 um of
met4, 3.7 ohm together, and six cuts of 3.41 ohm. ``tests/test_assembly.py``
works net X out by hand from the drawn shapes alone, every bar from its first
cut's centre to its last and every cut at the kit's value, and compares it with
the report. It also runs ``signoff extract`` on the two-group case with
``parasitics = "rc"`` through ``tests/cases/assembly/signoff.toml`` and solves
Magic's network between its nodes at the two via2 of X. When that test was
written Magic gave 24.164 ohm and the report 24.16 ohm. The whole test file
takes about 2.5 s, of which the extraction takes about 1.5 s.

Refusals
--------

Placement refuses a floorplan with no placed group, a cell with no GDS in the
folder, a file that is not GDS or lacks its cell, a group that places the block
itself, and any overlap or broken spacing between two groups. The router
refuses each of these and names the net: a net named twice, a net with no
terminal, a terminal of a group that is not placed, a terminal that the group
cell does not label, a terminal that two nets name, a terminal with no room for
a via stack, and a terminal that no free track joins to the rest of its net, in
which case it names the nets whose tracks were in the way. Two nets never share
a track. A missing or garbled floorplan file fails in the reader.
``python -m levrik.assembly`` exits with 2 on any of these.

Sign-off of the two-group case
------------------------------

The two-group case places an NMOS mirror and a PMOS pair 0.7 um apart, at the
least that hvi.5 allows, and joins them by the nets VSS, VDD, X and Y. In the
run of ``signoff run tests/cases/assembly/signoff.toml --only drc,lvs`` made for
this note it passed DRC in 2 s, with no violation in the kit's KLayout deck or
Magic's rules, and LVS in under 1 s, with 32 devices and the four nets as
ports.

We also ran a larger scratch case, not committed, to see the router at the
block's scale: the twelve bias groups with the slice cells three times, 20
groups in 47,900 um2, and 40 nets of 106 to 128 terminals drawn at random, the
p-tap rings all on one VSS net. Random nets are longer than a block's. Each of
five draws routed in about 3.5 s and passed signoff's DRC and LVS. Three more
draws with every group in a random orientation, in 60,000 to 76,000 um2,
routed in 5 to 6.5 s and passed both too.

Limits
------

The router takes the nets one at a time and never rips up a route, so a net
routed early can leave a later one no path, which it then refuses. Slices
placed as translated copies are not routed alike unless their neighbourhoods
are, since each net takes the cheapest free path at its turn. Every wire is
0.4 um, so a supply strap wider than that is not drawn by this router. The
spacing table holds between groups. The routes need none of it, since they lie
above every layer the groups draw, and the pads of a stack on met1 and met2 stay
inside the outline of the group that they land on.
